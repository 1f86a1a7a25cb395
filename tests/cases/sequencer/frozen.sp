frozen phases in the order 1, 3, 0, 2, for the sequencer bench's tests
.include levels.inc
r1 sx 0 1k

.control
op
let rail = v(vdd)
set railvolts = "$&rail"
let frozen1_vout = v(outp) - v(outn)

alter vselx dc=0
alter vsely dc=$railvolts
op
let frozen3_vout = v(outp) - v(outn)

alter vselx dc=$railvolts
alter vselo dc=$railvolts
op
let frozen0_vout = v(outp) - v(outn)

alter vsely dc=0.0
alter vselx dc=0
op
let frozen2_vout = v(outp) - v(outn)
.endc
.end

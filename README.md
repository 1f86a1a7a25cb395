# liege-square: band-power detector channel

liege-square is a band-power detector IP for a vibration-sensor chip on SKY130 with 1.8 V devices. It squares a band-passed sensor signal and averages the product, so that the chip can report the power in each band. A weak-inversion MOS Gilbert cell multiplies the signal by itself, CMOS exchange matrices on both inputs and on the output swap it in four phases so that offsets and feedthrough average out, and an RC averaging transimpedance stage (folded-cascode OTA, R_f and C_f, switched-capacitor CMFB) delivers the average as a differential voltage. A SystemVerilog sequencer derives the four phases from a 1.6 MHz clock and freezes them in a production test mode.

```
 ibias 1 uA --[bias]-- tail and cascode biases, vcm, vxcm, vycm, iref
                                                  loadbias (input common-mode loop)
                                                       |
 xp,xn --[exchange X]--+--[gilbert: X pair, Y quad, cascodes, 4 uA tail, PMOS loads]--[exchange out]-- sum_p,sum_n --[averager: OTA, Rf || Cf]-- outp,outn
 yp,yn --[exchange Y]--+                                                                                                   |
                                                                                                           [cmfb: switched capacitors, DC path]
 clk 1.6 MHz, rst_n, test_en, test_phase --[sequencer]-- sx, sy, so, p1, p2
```

## Results

Figures are from transistor-level schematics with estimated wire loads, simulated in ngspice by `signoff run signoff/detector.toml` at the three corners of the specification (tt: 1.8 V, 27 C; slow_cold: ss, 1.71 V, -40 C; fast_hot: ff, 1.89 V, 85 C). The core is not drawn yet, so no figure is extracted.

RESULTS_TABLE

Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`, which CI prints.

## Use

Two commands set the project up and run it, from the repository root:

| command | what it does |
|---|---|
| `make channel` | builds the sequencer and runs the whole channel at the typical corner, printing full scale, quadrant error and supply current |
| `make test` | builds everything from source, runs the project's own tests, then `signoff run` on each configuration in `signoff/` |

`.ci/run` installs what the tests need and calls `make test`.

## Tools

The project needs ngspice 45 (with XSPICE d_cosim and KLU), Icarus Verilog, Python 3 with NumPy and pytest, GNU make, the SKY130 PDK under `$PDK_ROOT`, and the `signoff` command, which judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

## Layout of the repository

| path | content |
|---|---|
| `cells/` | one SPICE subcircuit a block: gilbert, exchange, core, averager, cmfb, bias and the detector top level |
| `rtl/sequencer.sv` | the phase sequencer and test-mode decoder |
| `benches/` | ngspice testbenches, their shared interface and the measurement script |
| `scripts/gmid.py` | gm/ID tables of the kit's devices (`make gmid`), from which the devices were sized |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | the design review table and the design notes |
| `tests/` | tests of the measurement code, the planted faults and their cases |

## Interface

| port | direction | value |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, -40 to 85 C |
| ibias | in | 1 uA into the reference diode |
| clk | in | 1.6 MHz |
| rst_n, test_en, test_phase[1:0] | in | logic levels; test mode freezes the exchange in one phase |
| xp, xn, yp, yn | in | differential, +/-10 mV full scale, at vxcm and vycm |
| vxcm, vycm | out | input common-mode references for the stage in front |
| outp, outn | out | differential output at VDD/2, 0.59 V full scale at typical, 5 pF a side |

The output carries the mean square of the inputs with a first-order smoothing of R_f C_f = 80 us (a pole near 2 kHz). The double-frequency term of a band's signal is attenuated by that pole only, and the next stage averages it over the band's integration time. With a 2.5 kHz sine of 10 mV peak on both inputs, the ripple is about half of full scale peak to peak, and the mean is within 0.1% of half the DC full scale (sine bench, tt).

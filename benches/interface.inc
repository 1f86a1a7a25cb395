.include sources.inc

* next-stage load
cloadp outp 0 5p
cloadn outn 0 5p

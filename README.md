# liege-square: band-power detector channel

liege-square is a band-power detector IP for a vibration-sensor chip on SKY130 with 1.8 V devices. It squares a band-passed sensor signal and averages the product, so that the chip can report the power in each band. A weak-inversion MOS Gilbert cell multiplies the signal by itself, CMOS exchange matrices on both inputs and on the output swap it in four phases so that offsets and feedthrough average out, and an RC averaging transimpedance stage (folded-cascode OTA, R_f and C_f, switched-capacitor CMFB) delivers the average as a differential voltage. The OTA, the one block outside that equalization, is chopped by three exchange matrices of its own on the output matrix's select. A SystemVerilog sequencer derives the four phases from a 1.6 MHz clock and freezes them in a production test mode.

```
 ibias 1 uA --[bias]-- tail and cascode biases, load cascode bias, vcm, vxcm, vycm, iref
                                                  loadbias (input common-mode loop)
                                                       |
 xp,xn --[exchange X]--+--[gilbert: X pair, Y quad, cascodes, 4 uA tail, cascoded PMOS loads]--[exchange out]-- sum_p,sum_n --[averager: OTA chopped on so, Rf || Cf]-- outp,outn
 yp,yn --[exchange Y]--+                                                                                                                                |
                                                                                                                                      [cmfb: switched capacitors, DC path]
 clk 1.6 MHz, rst_n, pd, test_en, test_phase --[sequencer]-- sx, sy, so, p1, p2
```

## Results

Every figure below is the worst over the three corners of the specification (tt: 1.8 V, 27 C; slow_cold: ss, 1.71 V, -40 C, high resistors and capacitors; fast_hot: ff, 1.89 V, 85 C, low resistors and capacitors), from `signoff run` of signoff/detector.toml and signoff/core.toml on commit 0d2ac29, in a work tree rather than a fresh clone. The core is simulated as extracted from its layout (Magic, capacitance only), and the bias, averager, CMFB and input matrices as schematics with junction areas and estimated wire loads. Offset uses 30 mismatch samples a corner and test mode 10. Noise is an estimate from .noise in the frozen phase 0, with R_f's thermal noise added by the bench because the kit's poly resistors make no noise in ngspice, and it is given in percent of the equalized full scale at the same corner, as every other row is. The power-down rows run at fast_hot alone, the leakiest corner, and the wake-up at slow_cold alone, the slowest. A fresh-clone run of `.ci/run` with an empty HOME (`make test`) on commit 622355b took 1660 s on 8 cores and 124.6 processor-minutes, as .ci/run prints them, 0.74 of the 169.2 processor-minutes of commit 54ad0e0 run just before it on the same machine (doc/design_notes.md).

| row | limit | worst | where | source |
|---|---|---|---|---|
| full scale (+10/+10 mV, equalized) | 0.54 to 0.66 V at tt | 0.593 V | tt | extracted core |
| quadrant error | at most 3% | 0.30% | fast_hot | extracted core |
| nonlinearity, each input over +/-10 mV | at most 3% | 0.19% | slow_cold | extracted core |
| nonlinearity, core alone in signoff/core.toml | at most 3% | 0.19% | slow_cold | extracted core |
| nonlinearity with silicon's R_f at -40 C (headroom_cold) | at most 3% | 0.27% | slow_cold | extracted core |
| offset plus feedthrough, 3 sigma of 30 samples | within 1% | -0.27% | fast_hot | extracted core |
| offset, stretch row | within 0.3% | -0.27%, met | fast_hot | extracted core |
| offset with R_f at its silicon value, 85 C | within 1% | -0.28% | fast_hot | extracted core |
| chopped OTA remainder and gate chopper's current, 3 sigma | part of the offset | 0.04% and 0.14% | fast_hot | extracted core |
| offset predicted by the model, 3 sigma (the chopped OTA alone) | | 0.17% | fast_hot | model, from block simulations |
| output common mode from vcm, 3 sigma of 30 samples (project row) | within 10 mV | -5.6 mV | fast_hot | extracted core |
| equalization ratio, raw frozen sigma over equalized sigma | | 229 to 355 | fast_hot to slow_cold | extracted core |
| output noise 1 to 100 Hz, frozen phase 0, of the equalized full scale | at most 0.2% rms | 0.186% | fast_hot | extracted core |
| test mode, four frozen phases less equalized | within 0.6% | 0.15% | fast_hot | extracted core |
| OTA phase margin, voltage and current injection at the gate links, choppers in the loop | at least 55 degrees | 82.7 | fast_hot | extracted core |
| input common-mode loop margin | at least 45 degrees | 59.5 | tt | extracted core |
| OTA gain with equalization running, of its frozen gain | at least 0.909 | 0.942 | fast_hot | extracted core |
| output kick at a p2 edge, at the output / at the summing nodes | at most 0.21% / 0.12% | 0.159% / 0.103% | slow_cold | extracted core |
| output ripple peak to peak over one period, +10/+10 mV / zero input (largest of 30) | | 1.41% / 2.26% of full scale (5.1 / 8.2 mV) | fast_hot | extracted core |
| CMFB overshoot after a common-mode step | at most 25% (20% project row) | 7.6% | slow_cold | extracted core |
| common-mode error after start-up and a stopped clock | within 20 mV | -2.8 mV | fast_hot | extracted core |
| supply current, equalization running | at most 40 uA | 30.7 uA | tt | extracted core |
| switch on-resistance X / Y / output matrix, CMFB refresh path resistance | 5 / 5 / 100 / 100 kohm | 1.29 / 1.05 / 22.4 / 75.8 | slow_cold | schematic |
| sine mean against half the DC full scale | within 3% | 0.37% | slow_cold | extracted core |
| Python model against the transistors on the linearity sweep | at most 2% | 0.021% | slow_cold | model, from block simulations |
| full scale predicted by the model (project row) | 0.54 to 0.66 V at tt | 0.594 V | tt | model, from block simulations |
| test mode in a clocked transient: exchange edges, p1 and p2 pulses | 0, 8 and 8 | 0, 8 and 8 | tt | extracted core |
| sequencer testbench against its reference model | no mismatch | 0 | | Icarus |
| sequencer outputs unknown after reset | none | 0 | | Icarus |
| sequencer through the stock OpenROAD flow on sky130hd: route violations | none | 0 | | OpenROAD |
| worst setup and hold slack at the slow and fast corners, 5% derate | at least 0 | 9.629 and 0.102 ns | slow and fast | OpenROAD |
| supply current in power-down, clock running (project row) | at most 100 nA | 75.4 nA | fast_hot | extracted core |
| bias level farthest from its power-down rail (project row) | within 50 mV | 0.36 mV | fast_hot | extracted core |
| logic supply current in power-down, clock running, beside the analog figure | | 103.8 nA | ff_n40C_1v95 | OpenROAD, gate-level power |
| wake-up from pd falling to within 1% of full scale, silicon's R_f (project row) | at most 1 ms | 614 us | slow_cold | extracted core |

Each block's shortest bench, with the power-down and wake-up benches, was also run at the crossings of the supply and temperature ranges (`make crossings`, on commit 9f90e07 with the linearity runs repeated on commit ef10602). Every row held at every corner is met there except one, which stands in `signoff/pending`: the CMFB's refresh path at 1.71 V, 85 C and fast process with the output at 1.40 to 1.50 V (doc/crossings.md).

Every row of both configurations is met in the sign-off run named above. Rows that are not met yet, and parts that are not built yet, are listed in `signoff/pending`, which CI prints. It holds the averager, CMFB, bias and input matrices, which are schematics with estimated wire loads until they are drawn, and the row missed at the crossings.

The datasheet (doc/datasheet.md) gives every figure at each corner, with its curves in doc/plots/, written by `make datasheet` from the same run.

## Use

Two commands set the project up and run it, from the repository root:

| command | what it does |
|---|---|
| `make channel` | builds the sequencer and runs the whole channel at the typical corner, printing full scale, quadrant error and supply current |
| `make test` | builds everything from source, runs the project's own tests, then `signoff run` on each configuration in `signoff/` |
| `make layout` | draws the core into `build/layout/core.gds` (`make layout-png` also redraws `doc/core_layout.png`) |
| `make crossings` | runs each block's shortest bench at the crossings of the supply and temperature ranges, outside CI (doc/crossings.md) |
| `make records` | runs the model bench over -40 to 85 C at each process corner and writes doc/model_records.md, outside CI |
| `make sequencer` | runs the sequencer's self-checking testbench and its reset test in Icarus |
| `make wakeup-corners` | runs the wake-up bench at tt and fast_hot, the corners that CI leaves out, into `build/wakeup` |
| `make flow` | takes the sequencer through the stock OpenROAD flow on sky130hd into `build/flow`, printing its route violations, slack and the logic's power-down current |
| `make datasheet` | writes the datasheet's table and curves (doc/datasheet.md, doc/plots/) from the last `signoff run` of the channel |

`.ci/run` installs what the tests need and calls `make test`.

## Tools

The project needs ngspice 45 (with XSPICE d_cosim and KLU), Icarus Verilog, Python 3 with NumPy, Matplotlib and pytest, GNU make, the SKY130 PDK under `$PDK_ROOT`, Magic 8.3 for the layout, KLayout (its Python module in `$PYTHON_EXE` for the layout's picture, and the `klayout` command for the flow's GDS), Yosys with its built-in SystemVerilog reader (read_slang), OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` with the sky130hd platform, and the `signoff` command, which judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

## Layout of the repository

| path | content |
|---|---|
| `cells/` | one SPICE subcircuit a block: gilbert, exchange, core, averager, cmfb, bias and the detector top level |
| `rtl/` | the phase sequencer and test-mode decoder (`sequencer.sv`), and under `rtl/tb/` its self-checking testbench, its reset test and the script that runs both |
| `model/channel.py` | the channel's Python model, whose parameters come from block simulations |
| `benches/` | ngspice testbenches of the channel, the model bench and its block decks, the flow's script, their shared interface and the measurement script |
| `flow/` | the sequencer's configuration, constraints and timing script for the stock OpenROAD flow, and the gate-level testbench and power script of its power-down figure |
| `layout/` | the core's layout script and the script that draws its picture |
| `scripts/` | gm/ID tables of the kit's devices (`make gmid`), from which the devices were sized, and the writers of the crossings, model records, datasheet table and plots |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | the datasheet with its plots, the model, the model's records, the sequencer, the crossings, the design review table and the design notes |
| `tests/` | tests of the measurement code, the model and the logic's scripts, the planted faults and their cases |

## Drawn core

The core (the Gilbert cell with its loads and the output exchange matrix) is drawn by `layout/core.tcl` from the kit's device generators in Magic. Each unit device is a cell of its own, and the table of unit sizes and counts at the top of the script sets the rows. Devices sit in rows with their gates contacted below, and every net leaves its device on a metal2 stub to a metal3 track in the channel between rows. A tap rail runs through each channel. Nets that reach more than one channel join on metal2 spines at the sides, the p-side nets on the left and their n-side partners at the mirrored place on the right, and the select nets on both sides. In each channel the tracks of a pair lie mirrored about the common nets, in alternate order from one channel to the next, and the select nets are fenced by vss tracks on every side. A pair of drain tracks also gets a vss track next to the rail when a bias or select net lies across it. Every fence runs the whole length of its channel, out past the spines.

| rows, bottom to top | arrangement |
|---|---|
| tail | four units |
| X pair | A B B A, four fingers a unit |
| Y quad | four rows of four, each row and each column holding every device once about one centroid |
| cascodes | A B B A |
| output matrix | nfet switches, nfet drivers, pfet drivers and pfet switches, each row mirrored about the centre line |
| load cascodes | A B B A, lvt pfets between the pfet switches and the loads |
| loads | D A B B A D and D B A A B D, dummies tied to vdd |

![core layout](doc/core_layout.png)

`signoff run signoff/core.toml` gives these figures, on Magic's extraction with capacitance only:

| figure | value |
|---|---|
| size | 167.6 by 256.7 um (43,038 um2) |
| DRC in the kit's KLayout deck and in Magic's full rules | no errors |
| LVS | matched |
| nonlinearity at tt, slow_cold and fast_hot (at most 3%) | 0.128%, 0.195%, 0.091% |

## Interface

| port | direction | value |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, -40 to 85 C |
| ibias | in | 1 uA into the reference diode |
| clk | in | 1.6 MHz |
| rst_n, test_en, test_phase[1:0] | in | logic levels; test mode freezes the exchange in one phase |
| pd | in | logic level; high powers the channel down, with its outputs held at vss |
| xp, xn, yp, yn | in | differential, +/-10 mV full scale, at vxcm and vycm |
| vxcm, vycm | out | input common-mode references for the stage in front |
| outp, outn | out | differential output at VDD/2, 0.60 V full scale at typical, 5 pF a side |

The output carries the mean square of the inputs with a first-order smoothing of R_f C_f = 80 us (a pole near 2 kHz). The double-frequency term of a band's signal is attenuated by that pole only, and the next stage averages it over the band's integration time. With a 2.5 kHz sine of 10 mV peak on both inputs, the ripple is about half of full scale peak to peak, and the mean is within 0.37% of half the DC full scale over the three corners (0.26% at tt, sine bench).

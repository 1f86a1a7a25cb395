# liege-square band-power detector channel

The channel squares a band-passed sensor signal and delivers its average as a differential voltage. The same differential signal drives the X and Y inputs, each at its own common mode, and a weak-inversion MOS Gilbert cell multiplies them. Its differential output current passes an output exchange matrix into the virtual ground of a folded-cascode OTA, whose feedback resistors R_f set the gain and whose feedback capacitors C_f set an averaging time constant of about 80 us. Exchange matrices on X, Y and the output swap their inputs in four phases, so that the offsets and feedthrough of the cell and its loads change sign within every 10 us period and average out. Three more exchange matrices chop the OTA on so. A switched-capacitor loop with a DC path holds the output common mode. A synthesisable sequencer derives the phases from a 1.6 MHz clock and can freeze them for production test.

The channel is built on SKY130 with 1.8 V devices. At the typical corner it draws about 31 uA and gives about 0.6 V full scale for +10 mV on both inputs, as the table of electrical characteristics gives in full.

## Block diagram

```
 ibias 1 uA --[bias]-- tail and cascode biases, load cascode bias, vcm, vxcm, vycm, iref
                                                  loadbias (input common-mode loop)
                                                       |
 xp,xn --[exchange X]--+--[gilbert: X pair, Y quad, cascodes, 4 uA tail, cascoded PMOS loads]--[exchange out]-- sum_p,sum_n --[averager: chopped OTA, Rf || Cf]-- outp,outn
 yp,yn --[exchange Y]--+                                                                                                                          |
                                                                                                                                [cmfb: switched capacitors, DC path]
 clk 1.6 MHz, rst_n, pd, test_en, test_phase --[sequencer]-- sx, sy, so, p1, p2
```

The drawn core contains the Gilbert cell with its loads and the output exchange matrix (doc/core_layout.png, 167.6 um by 256.7 um). The bias, the averager, the CMFB, the input matrices and the sequencer are not drawn yet.

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| ibias | in | 1 uA reference current into the bias diode |
| xp, xn | in | X input, differential, at common mode vxcm |
| yp, yn | in | Y input, differential, at common mode vycm |
| vxcm, vycm | out | common-mode references for the stage in front, one for each input |
| outp, outn | out | differential output at VDD/2 |
| clk | in | 1.6 MHz clock of the sequencer |
| rst_n | in | asynchronous reset, active low, released through a two-stage synchronizer |
| test_en | in | freezes the exchange in the phase given by test_phase |
| test_phase[1:0] | in | frozen phase in test mode |
| pd | in | power-down, active high: every bias current stops and the outputs are held at vss |

## Operating conditions

| parameter | condition |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | -40 to 85 C |
| reference current | 1 uA |
| clock | 1.6 MHz, edges of about 1 ns |
| input signal | +/-10 mV differential on each input for full scale, from 5 kohm and 1 pF a side |
| output load | 5 pF a side |

## Transfer

In each phase the core gives a differential current of I_T tanh(v_x/2n_xU_T) tanh(v_y/2n_yU_T), with a tail current I_T of 4 uA, and the OTA turns it into a voltage across R_f. The output of the equalized channel is therefore

V_out = A_eq R_f I_T tanh(v_x/2n_xU_T) tanh(v_y/2n_yU_T) + V_os

where A_eq gathers the OTA's finite gain and the product lost while the input matrices settle after each swap, and V_os is the residual offset. With both inputs driven by the same signal v, the output is proportional to v² for |v| well below 2nU_T (about 80 mV), and the compression at 10 mV is below 0.2% of full scale. The model in model/ evaluates this equation with parameters taken from block simulations at each corner, and the model bench compares it with the transistors on the linearity sweep.

Full scale goes as 1/T² through U_T and with R_f. ngspice drops the temperature coefficient of the xhigh_po resistor that forms R_f, so the simulated full scale at the corners differs from the one on silicon. The model records full scale over temperature with the kit's coefficients (doc/model_records.md).

## Electrical characteristics

Each figure is the value at the corner of the column, from the run named above the table. tt is typical process at 1.8 V and 27 C. slow_cold is slow process at 1.71 V and -40 C with high resistors and capacitors, and fast_hot is fast process at 1.89 V and 85 C with low resistors and capacitors. "extracted core" means the core simulated from its layout (Magic, capacitance only) with the other blocks as schematics with junction areas and estimated wire loads. Offset is taken over 30 mismatch samples a corner and test mode over 10. The bench column names the bench that gives each figure and, for a statistic over mismatch samples, their number. At zero input the offset is the sum of three terms: R_f times the core's averaged current, R_f times the gate chopper's averaged current, and the chopped OTA remainder, which is the averaged differential voltage left between the summing nodes. The equalization ratio is the sigma of the raw offset over the test-mode samples divided by the sigma of the equalized offset over the offset samples at the same corner. Noise is an estimate from .noise in the frozen phase 0, because ngspice has no periodic noise analysis, with the thermal noise of R_f added by the bench. It is given in percent of the equalized full scale at the same corner, which the noise bench measures with the offset bench's deck.

<!-- characteristics: written by scripts/datasheet.py -->
From the sign-off run of signoff/detector.toml on commit 0d2ac29 (signoff run in a work tree, not a fresh clone).

| characteristic | unit | tt | slow_cold | fast_hot | source | bench |
|---|---|---|---|---|---|---|
| full scale, +10/+10 mV, equalized | V | 0.593 | 1.006 | 0.359 | extracted core | function |
| quadrant error at +/-10 mV | % of FS | 0.24 | 0.16 | 0.30 | extracted core | function |
| nonlinearity, each input over +/-10 mV | % of FS | 0.13 | 0.19 | 0.09 | extracted core | linearity |
| offset plus feedthrough, 3 sigma | % of FS | -0.19 | -0.11 | -0.27 | extracted core | offset, 30 samples |
| chopped OTA remainder, 3 sigma | % of FS | -0.01 | -0.01 | -0.04 | extracted core | offset, 30 samples |
| gate chopper current times R_f, 3 sigma | % of FS | -0.09 | -0.05 | -0.14 | extracted core | offset, 30 samples |
| offset with R_f at its silicon value, 3 sigma | % of FS | -0.19 | -0.11 | -0.28 | extracted core | offset, 30 samples |
| offset predicted by the model, 3 sigma | % of FS | 0.11 | 0.05 | 0.17 | model | model |
| output common mode from vcm, 3 sigma | mV | -5.1 | -5.5 | -5.6 | extracted core | offset, 30 samples |
| raw offset, frozen phase 0 at zero input, sigma | % of FS | 15.23 | 12.30 | 18.47 | extracted core | testmode, 10 samples |
| equalization ratio, raw sigma over equalized sigma | ratio | 270.7 | 355.4 | 229.2 | extracted core | testmode over offset, 10 and 30 samples |
| test mode, four frozen phases less equalized, worst sample | % of FS | 0.09 | 0.06 | 0.15 | extracted core | testmode, 10 samples |
| output noise 1 to 100 Hz, frozen phase 0 | % of FS rms | 0.143 | 0.106 | 0.186 | extracted core | noise |
| output noise 1 to 100 Hz, equalized estimate | % of FS rms | 0.034 | 0.022 | 0.049 | extracted core | noise |
| output ripple at +10/+10 mV, peak to peak | mV | 6.60 | 9.29 | 5.06 | extracted core | function |
| output ripple at +10/+10 mV, peak to peak | % of FS | 1.11 | 0.92 | 1.41 | extracted core | function |
| output ripple at zero input, peak to peak, largest sample | mV | 8.19 | 8.59 | 8.19 | extracted core | offset, 30 samples |
| output ripple at zero input, peak to peak, largest sample | % of FS | 1.37 | 0.84 | 2.26 | extracted core | offset, 30 samples |
| output ripple at zero input, peak to peak, median sample | mV | 4.40 | 4.46 | 4.38 | extracted core | offset, 30 samples |
| output ripple at zero input, peak to peak, median sample | % of FS | 0.74 | 0.44 | 1.22 | extracted core | offset, 30 samples |
| OTA phase margin | degrees | 83.7 | 84.0 | 82.7 | extracted core | stability |
| input common-mode loop phase margin | degrees | 59.5 | 60.5 | 59.6 | extracted core | stability |
| OTA gain, equalized over frozen | ratio | 0.946 | 0.947 | 0.942 | extracted core | function |
| output step at a p2 edge | % of FS | 0.148 | 0.159 | 0.134 | extracted core | function |
| CMFB overshoot after a common-mode step | % of step | 6.8 | 7.6 | 6.0 | extracted core | startup |
| common-mode error after start-up and a stopped clock | mV | -2.5 | -2.3 | -2.8 | extracted core | startup |
| supply current, equalization running | uA | 30.7 | 29.6 | 31.5 | extracted core | function |
| sine mean against half the DC full scale | % | 0.26 | 0.37 | 0.20 | extracted core | sine |
| R_f as simulated (no temperature coefficient) | Mohm | 12.69 | 14.59 | 10.78 | extracted core | function |
| X input common mode, vxcm | V | 0.663 | 0.766 | 0.568 | extracted core | stability |
| Y input common mode, vycm | V | 0.958 | 1.082 | 0.835 | extracted core | stability |
| on-resistance, X matrix | kohm | 0.85 | 1.29 | 0.71 | schematic | switches |
| on-resistance, Y matrix | kohm | 0.61 | 1.05 | 0.48 | schematic | switches |
| on-resistance, output matrix | kohm | 11.3 | 22.4 | 8.1 | schematic | switches |
| resistance, CMFB refresh path | kohm | 41.2 | 75.8 | 30.9 | schematic | switches |
| model against transistors, largest difference | % of FS | 0.013 | 0.021 | 0.011 | model | model |
| full scale predicted by the model | V | 0.594 | 1.007 | 0.360 | model | model |
| supply current in power-down, clock running | nA | not in CI | not in CI | 75.4 | extracted core | powerdown |
| bias level farthest from its power-down rail | mV | not in CI | not in CI | 0.36 | extracted core | powerdown |
| wake-up to 1% of FS at +10/+10 mV, silicon's R_f | us | not in CI | 614 | not in CI | extracted core | wakeup |
| wake-up to 1% of FS at +10/+10 mV, as simulated | us | not in CI | 520 | not in CI | extracted core | wakeup |

| logic and flow | value |
|---|---|
| sequencer testbench mismatches | 0 |
| outputs unknown after reset | 0 |
| detailed-route violations | 0 |
| worst setup slack, slow and fast corners, 5% derate (ns) | 9.6294 |
| worst hold slack, slow and fast corners, 5% derate (ns) | 0.1015 |
| logic supply current in power-down, clock running, fast corner (nA) | 103.8 |
<!-- end of characteristics -->

## Equalization

The sequencer counts 16 clocks of 1.6 MHz for one 10 us period and holds each of the four phases for 4 clocks. sx and sy are 100 kHz square waves in quadrature, and so is the sign correction, so the output matrix toggles at every phase change.

| phase | sx | sy | so |
|---|---|---|---|
| 0 | 1 | 1 | 1 |
| 1 | 1 | 0 | 0 |
| 2 | 0 | 0 | 1 |
| 3 | 0 | 1 | 0 |

The product keeps its sign in every phase, while the offsets of the X pair, the Y quad and the loads, and their products, each sum to zero over the four phases. The residue is averaged only over whole periods, so the output carries a ripple at the phase rate. The CMFB phases p1 and p2 pulse once in every phase, on the falling clock edge, half a clock away from every exchange edge, so that each phase sees the same CMFB disturbance.

The OTA is chopped by three exchange matrices of its own: one at the input pair's gates, one at the folding nodes and one at the sinks' drains. All three are switched by so, which takes each level in two of the four phases and changes at every phase edge, so the OTA's offset changes sign in every phase and the four frozen phases of test mode hold each chopper state twice. On sx or sy every chopper edge would follow phases of one so level, and the gate matrix would rectify the summing-node ripple that the core's raw phase current leaves. Every swap of the gate matrix moves the pair's gate capacitance from one summing node to the other, and the matrix draws a DC current from the summing nodes through R_f, from that switched capacitance and from its own charge injection. The benches read this current at zero-volt sources in series with the gate links and count R_f times it in every output-referred figure. The table gives the chopped OTA remainder and the gate chopper's current term beside the total offset.

## Test mode

With test_en high the sequencer holds sx, sy and so in the phase given by test_phase, while p1 and p2 keep running, so the output settles to the product of that phase with its offsets. A production test measures the output in each of the four phases at zero input. Their mean, less the equalized output at zero input, lies within the test-mode figure of the table, so the mean of the four frozen phases stands in for the equalized offset. The output in the frozen phase 0 is the raw offset before equalization, and the table gives its sigma over the test-mode samples together with the equalization ratio. The sequencer leaves reset in phase 0, and the first clock after reset holds phase 0 whatever test_en says. rtl/sequencer.sv and doc/sequencer.md describe the logic and its testbenches.

## Input common modes

The stage in front must drive each input pair at the common mode that the channel gives on its own reference pin, from a source of 5 kohm or less a side. vxcm is low, where the nfet switches of the X matrix conduct at every corner, and vycm is high, where the pfet switches of the Y matrix conduct. The table gives both at each corner. Each reference comes from a replica stack in the bias block and can drive no DC load. The X and Y matrices need their on-resistance plus the source resistance to be 10 kohm or less, because they settle about 10 pF of Y gates after every swap, and the time lost to settling lowers the equalized gain.

## Output and averaging

The output is a differential voltage at VDD/2. The channel itself averages with one pole at 1/(2 pi R_f C_f), about 2 kHz. Two components of the output must be averaged further by the next stage.

- The square of a sine of frequency f has a component at 2f, which the channel's pole attenuates to 1/sqrt(1 + (4 pi f R_f C_f)^2) of the mean. At 2.5 kHz this is about 0.37 of the mean. In the sine bench of the run named above the table (2.5 kHz, 10 mV peak on both inputs), the output's mean is half the DC full scale and its ripple is 43 to 50% of full scale peak to peak over the three corners, so the next stage must average over many signal periods or filter far below 2f.
- The equalization leaves a triangular ripple at the phase rate (400 kHz) and its subharmonics down to the 100 kHz period, and the chopped OTA adds a square wave of its own at the chop rate (200 kHz, on so). Both ripples are measured as the output's peak to peak over one settled period, at +10/+10 mV in the function bench and at zero input over the 30 offset samples of each corner, and the table gives them in the rows "output ripple at +10/+10 mV" and "output ripple at zero input". The next stage must average over whole 10 us periods, in step with the sequencer, or filter well below 100 kHz.

Band power is the mean of the output over the next stage's averaging time, less the channel's residual offset.

## Power-down

pd high powers the channel down. It enters the sequencer as a second reset through its synchronizer, so sx, sy and so hold phase 0 and p1 and p2 stay low whether the clock runs or not, and the synchronized pd gates the clock of every flop but the synchronizer's two. In the analog blocks the reference diode's gate and every nfet mirror gate go to vss and every pfet mirror gate to vdd, the vcm divider opens at its top and the bias replicas lose their current. Every bias node that a loop or a replica drives is pulled to a rail: loadbias, pcascbias, iref and the pfet mirrors' gates to vdd, and ibias, cascbias, vxcm, vycm, the nfet mirrors' gates and cmctl to vss. The outputs, vcm and vdc then sit at vss, and the summing nodes settle through R_f to the outputs' level, since no power-down device sits on the summing nodes, the gate links or the OTA's input gates. The chip's reference current must be off in power-down too; the benches' 1 uA source steps to zero with pd. When pd falls, the sequencer starts in phase 0 as after a reset, whatever test_en says.

| characteristic | tt | slow_cold | fast_hot | unit | source |
|---|---|---|---|---|---|
| analog supply current in power-down, clock running | | | 75.4 | nA | powerdown bench, sign-off run of commit 0d2ac29 |
| bias level farthest from its power-down rail (sum_p and sum_n) | | | 0.36 | mV | powerdown bench, sign-off run of commit 0d2ac29 |
| logic supply current in power-down, clock running, ff_n40C_1v95 | | | 103.8 | nA | `make flow`, sign-off run of commit 0d2ac29 |
| wake-up to within 1% of full scale at +10/+10 mV, silicon's R_f | 408 | 614 | 270 | us | wakeup bench: slow_cold from the sign-off run of commit 0d2ac29, tt and fast_hot from `make wakeup-corners` on commit 9f90e07 |
| wake-up as simulated, R_f without its temperature coefficient | 410 | 520 | 310 | us | the same runs |

The wake-up is mostly the output settling with R_f C_f once the bias and the common-mode loops are up, so it is longest at slow_cold, where R_f C_f is largest. The bench scales the simulated time by silicon's R_f over the simulated R_f at the corner's temperature, which errs long where R_f rises on silicon. The logic figure leaves out the clk net itself, which its driver outside the block charges (about 39 nA at 1.95 V), and it comes from the fast Liberty at 1.95 V and -40 C, the corner that the flow times, not from a hot corner.

## Limits that stay open

The stretch goal on offset (0.3% of full scale at 3 sigma) gates nothing, and the offset row of the table shows where the channel stands against it at each corner. The OTA, whose own offset would otherwise set most of the residual offset, is now chopped by three exchange matrices at the pair's gates, at the folding nodes and at the sinks' drains, all on so, so that test mode's four frozen phases hold each chopper state twice. Its remainder and the gate chopper's current term stand beside the offset row, with the model's 3-sigma offset. The noise figures are estimates from a frozen phase and exclude the folding of noise by the exchange. The effect of R_f's temperature coefficient on silicon is not seen by the simulator and is covered by the headroom and offset rows at silicon values and by the model's records over temperature. The bias, averager, CMFB and input matrices are simulated as schematics with estimated wire loads and are not drawn yet. The sequencer is simulated from its SystemVerilog in d_cosim, which draws no supply current, and its own figures come from the stock OpenROAD flow.

## Curves

| curve | file | made by |
|---|---|---|
| transfer, frozen phase 0, every corner | doc/plots/transfer.png | linearity bench |
| nonlinearity, every sweep and corner | doc/plots/nonlinearity.png | linearity bench |
| offset of the mismatch samples | doc/plots/offset_histogram.png | offset bench |
| output noise density, frozen phase 0 | doc/plots/noise_density.png | noise bench |
| full scale over temperature with the kit's R_f coefficients | doc/plots/full_scale_temperature.png | model records |
| core layout | doc/core_layout.png | layout/png.py |

scripts/plots.py draws the first four from the run folders of a sign-off run, and scripts/datasheet.py writes the table of characteristics from the same folders. Each plot names the run that made it.

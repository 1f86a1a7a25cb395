# Crossings of the supply and temperature ranges

The sign-off corners pair the slow process with cold, low supply and high passives (slow_cold), and the fast process with hot, high supply and low passives (fast_hot). The specification's ranges (1.71 to 1.89 V, -40 to 85 C) also allow the crossings below. Before the corners count as closed, each block's shortest bench is run once at each of them, outside CI and without mismatch samples.

| crossing | process | supply | temperature | resistors and capacitors | set by |
|---|---|---|---|---|---|
| ss_cold_1v71 | ss | 1.71 V | -40 C | high | slow_cold |
| ss_cold_1v89 | ss | 1.89 V | -40 C | high | slow_cold, `--at vdd=1.89` |
| ff_hot_1v71 | ff | 1.71 V | 85 C | low | fast_hot, `--at vdd=1.71` |
| ss_cold_passives_low | ss | 1.71 V | -40 C | low | corner of `benches/crossings.toml` |
| ff_hot_passives_high | ff | 1.89 V | 85 C | high | corner of `benches/crossings.toml` |
| tt_cold | tt | 1.8 V | -40 C | typical | tt, `--at temp=-40` |
| tt_hot | tt | 1.8 V | 85 C | typical | tt, `--at temp=85` |

ss_cold_1v71 is the slow_cold corner itself and is kept as the reference for the other cold crossings.

| block | bench | rows |
|---|---|---|
| Gilbert core, DC operating points | linearity | nonlinearity, headroom_cold |
| exchange matrices | switches | switch_x, switch_y, switch_out, switch_cmfb |
| OTA, input common-mode loop, bias operating point | stability | phase_margin, cm_stability |
| whole clocked channel | function | function_tt, function, supply_current |
| frozen-phase noise | noise | noise |
| CMFB and bias start-up | startup | cmfb_stability, startup |
| power-down, clock running | powerdown | powerdown_current, powerdown_levels |
| wake-up from power-down | wakeup | wakeup |

## Running

`make crossings` empties `build/crossings`, runs the 56 runs two at a time, prints a summary table and exits non-zero when a run leaves a row unmeasured. Each run is one `signoff sim` of one bench at one crossing, with `--samples 0 -j 1` and its own folder `build/crossings/CROSSING-BENCH`. Its printout, with the command on the first line, is kept in `build/crossings/CROSSING-BENCH.txt` and its processor time in the `.time` file beside it. One run can be repeated alone, for example `make build/crossings/tt_hot-noise.txt`.

The passive crossings have no corner in `signoff/detector.toml`. `benches/crossings.toml` includes that configuration, and with it the locked limits, its cells and its benches, and adds the two corners. It lies outside `signoff/`, so CI never runs it.

`python3 scripts/crossings.py build/crossings --doc doc/crossings.md` rewrites the results section below from the run folders. The findings are written by hand.

## Judging

A row that the specification holds at every corner is judged at each crossing as `signoff sim` judges it. Full scale moves with temperature and process, so the full-scale row (0.54 to 0.66 V) applies at tt only, and supply current is stated at tt only. At the crossings both are reported and not judged. `--corner` replaces each row's own corners, so headroom_cold runs at every crossing. It is judged only at the cold crossings, where R_f on silicon is higher than simulated, and is reported elsewhere.

## Results

Every row that the specification holds at every corner is met at every crossing but one, switch_cmfb at ff_hot_1v71 (Findings). The set below was made on the circuit of commit 9f90e07, with the Y quad at 1,500 um2 a device and the noise referred to the equalized full scale, by one `make -j5 crossing-runs` in a work tree of the repository at that commit, beside `make records`. The seven linearity runs were then repeated on commit ef10602, whose linearity deck solves a point off mid-supply again (Findings), with `make -j3` of their seven targets. Core-minutes are the processor time of each `signoff sim` and its simulations.

<!-- results: written by scripts/crossings.py -->
The whole set took 119 core-minutes. In the overview, X marks a row held at every corner that is missed at the crossing, and -- a row that was not measured.

| figure | ss_cold_1v71 | ss_cold_1v89 | ff_hot_1v71 | ss_cold_passives_low | ff_hot_passives_high | tt_cold | tt_hot |
|---|---|---|---|---|---|---|---|
| full scale, V | 1.006 | 1.009 | 0.3579 | 0.7231 | 0.508 | 0.8705 | 0.432 |
| quadrant error, % of full scale | 0.1577 | 0.1632 | 0.3129 | 0.2573 | 0.1978 | 0.2069 | 0.2623 |
| supply current, uA | 29.63 | 30.34 | 30.94 | 29.8 | 31.34 | 30.17 | 30.98 |
| nonlinearity at 10 mV, % of full scale | 0.1948 | 0.1936 | 0.09076 | 0.1905 | 0.09394 | 0.1925 | 0.09269 |
| nonlinearity at 10.87 mV (headroom_cold), % of full scale | 0.2684 | 0.2311 | 0.1072 | 0.225 | 0.111 | 0.2275 | 0.1095 |
| on-resistance, x matrix, kohm | 1.294 | 0.676 | 0.9956 | 1.294 | 0.7145 | 0.7222 | 0.9523 |
| on-resistance, y matrix, kohm | 1.052 | 0.665 | 0.5902 | 1.052 | 0.4828 | 0.6059 | 0.615 |
| on-resistance, output matrix, kohm | 22.35 | 13 | 10.18 | 22.35 | 8.133 | 10.5 | 12 |
| resistance, CMFB refresh path, kohm | 75.83 | 46.45 | 284.3 X | 80.62 | 29.18 | 39.11 | 43.16 |
| OTA phase margin, degrees | 84.01 | 84.49 | 82.48 | 81.49 | 85.03 | 83.81 | 83.82 |
| input common-mode loop margin, degrees | 60.49 | 61.35 | 59.84 | 58.02 | 57.61 | 59.6 | 60.03 |
| output noise, frozen phase 0, % of full scale rms | 0.1065 | 0.1062 | 0.1862 | 0.1071 | 0.1826 | 0.1062 | 0.1844 |
| CMFB overshoot after a common-mode step, % of the step | 7.595 | 8.545 | 5.82 | 8.777 | 14.12 | 7.926 | 6.838 |
| common-mode error after start-up and a stopped clock, mV | -2.347 | -2.118 | -2.963 | -4.106 | 2.908 | -3.097 | -1.856 |
| supply current in power-down, nA | 0.1846 | 0.232 | 55.79 | 0.1846 | 75.4 | 0.2077 | 12.23 |
| wake-up time, silicon R_f, us | 614.5 | 614.5 | 278.6 | 371.9 | 434.8 | 480.5 | 353.2 |
| core-minutes | 16.6 | 16.9 | 17.5 | 15.8 | 18.1 | 16.5 | 17.3 |

### ss_cold_1v71

ss, 1.71 V, -40 C, passives high (the slow_cold corner), 16.6 core-minutes.

| row | limit | value | unit | verdict |
|---|---|---|---|---|
| full scale | at least 0.54, at most 0.66 at tt only | 1.006 | V | reported |
| quadrant error | at most 3 | 0.1577 | % of full scale | met |
| supply current | at most 40 at tt only | 29.63 | uA | reported |
| OTA gain -vout/vsum with equalization running, fitted to the period averages of the function bench, over its gain at the frozen +10/+10 mV operating point. The refresh capacitors load each output with R_L = 1/(400 kHz C_r) beside the OTA's output resistance R_o, so the ratio is R_L/(R_L + R_o), and R_L of at least ten times R_o gives at least 10/11 | at least 0.909 | 0.9466 | of the frozen gain | met |
| largest step of the differential output at a p2 edge at +10/+10 mV. The kick grows with C_r (9.6% of full scale at 1 pF), and R_L = 1/(400 kHz C_r) of ten times R_o, which is highest at slow_cold (10.5 Mohm), allows C_r of 24 fF and so 0.21% | at most 0.21 | 0.1587 | % of full scale | met |
| the same step at the summing nodes, which see the output's kick through C_f: 5.3% of full scale at C_r of 1 pF, so 0.12% at the 24 fF that loading of ten times R_o allows | at most 0.12 | 0.1029 | % of full scale | met |
| R_f, the bench's copy |  | 14.59 | Mohm | reported |
| nonlinearity at 10 mV | at most 3 | 0.1948 | % of full scale | met |
| nonlinearity at 10.87 mV (headroom_cold) | at most 3 | 0.2684 | % of full scale | met |
| on-resistance, x matrix | at most 5 | 1.294 | kohm | met |
| on-resistance, y matrix | at most 5 | 1.052 | kohm | met |
| on-resistance, output matrix | at most 100 | 22.35 | kohm | met |
| resistance, CMFB refresh path | at most 100 | 75.83 | kohm | met |
| OTA phase margin | at least 55 | 84.01 | degrees | met |
| input common-mode loop margin | at least 45 | 60.49 | degrees | met |
| x input level vxcm |  | 0.7657 | V | reported |
| y input level vycm |  | 1.082 | V | reported |
| output noise, frozen phase 0 | at most 0.2 | 0.1065 | % of full scale rms | met |
| output noise, equalized estimate |  | 0.02197 | % of full scale rms | reported |
| CMFB overshoot after a common-mode step | at most 25 | 7.595 | % of the step | met |
| common-mode error after start-up and a stopped clock | at least -20, at most 20 | -2.347 | mV | met |
| the cmfb_stability row with margin: output common mode after a common-mode current step, SC CMFB clocked | at most 20 | 7.595 | % of the step | met |
| common-mode excursion of the step |  | 8.739 | mV | reported |
| common-mode refresh ripple, peak to peak |  |  | mV | reported |
| supply current in power-down | at most 100 | 0.1846 | nA | met |
| largest distance in power-down of a bias node on a block's port (ibias, iref, cascbias, pcascbias, loadbias, vxcm, vycm, vcm, cmctl, outp, outn, sum_p, sum_n) from the rail that power-down holds it at, from the same transient | at most 50 at fast_hot only | 0.2495 | mV | reported |
| wake-up time, silicon R_f | at most 1000 | 614.5 | us | met |
| wake-up time, simulated R_f |  | 520 | us | reported |

```
signoff sim signoff/detector.toml function --corner slow_cold --at vdd=1.71 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v71-function
signoff sim signoff/detector.toml linearity --corner slow_cold --at vdd=1.71 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v71-linearity
signoff sim signoff/detector.toml switches --corner slow_cold --at vdd=1.71 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v71-switches
signoff sim signoff/detector.toml stability --corner slow_cold --at vdd=1.71 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v71-stability
signoff sim signoff/detector.toml noise --corner slow_cold --at vdd=1.71 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v71-noise
signoff sim signoff/detector.toml startup --corner slow_cold --at vdd=1.71 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v71-startup
signoff sim signoff/detector.toml powerdown --corner slow_cold --at vdd=1.71 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v71-powerdown
signoff sim signoff/detector.toml wakeup --corner slow_cold --at vdd=1.71 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v71-wakeup
```

### ss_cold_1v89

ss, 1.89 V, -40 C, passives high, 16.9 core-minutes.

| row | limit | value | unit | verdict |
|---|---|---|---|---|
| full scale | at least 0.54, at most 0.66 at tt only | 1.009 | V | reported |
| quadrant error | at most 3 | 0.1632 | % of full scale | met |
| supply current | at most 40 at tt only | 30.34 | uA | reported |
| OTA gain -vout/vsum with equalization running, fitted to the period averages of the function bench, over its gain at the frozen +10/+10 mV operating point. The refresh capacitors load each output with R_L = 1/(400 kHz C_r) beside the OTA's output resistance R_o, so the ratio is R_L/(R_L + R_o), and R_L of at least ten times R_o gives at least 10/11 | at least 0.909 | 0.9438 | of the frozen gain | met |
| largest step of the differential output at a p2 edge at +10/+10 mV. The kick grows with C_r (9.6% of full scale at 1 pF), and R_L = 1/(400 kHz C_r) of ten times R_o, which is highest at slow_cold (10.5 Mohm), allows C_r of 24 fF and so 0.21% | at most 0.21 | 0.1609 | % of full scale | met |
| the same step at the summing nodes, which see the output's kick through C_f: 5.3% of full scale at C_r of 1 pF, so 0.12% at the 24 fF that loading of ten times R_o allows | at most 0.12 | 0.1042 | % of full scale | met |
| R_f, the bench's copy |  | 14.59 | Mohm | reported |
| nonlinearity at 10 mV | at most 3 | 0.1936 | % of full scale | met |
| nonlinearity at 10.87 mV (headroom_cold) | at most 3 | 0.2311 | % of full scale | met |
| on-resistance, x matrix | at most 5 | 0.676 | kohm | met |
| on-resistance, y matrix | at most 5 | 0.665 | kohm | met |
| on-resistance, output matrix | at most 100 | 13 | kohm | met |
| resistance, CMFB refresh path | at most 100 | 46.45 | kohm | met |
| OTA phase margin | at least 55 | 84.49 | degrees | met |
| input common-mode loop margin | at least 45 | 61.35 | degrees | met |
| x input level vxcm |  | 0.7701 | V | reported |
| y input level vycm |  | 1.092 | V | reported |
| output noise, frozen phase 0 | at most 0.2 | 0.1062 | % of full scale rms | met |
| output noise, equalized estimate |  | 0.02191 | % of full scale rms | reported |
| CMFB overshoot after a common-mode step | at most 25 | 8.545 | % of the step | met |
| common-mode error after start-up and a stopped clock | at least -20, at most 20 | -2.118 | mV | met |
| the cmfb_stability row with margin: output common mode after a common-mode current step, SC CMFB clocked | at most 20 | 8.545 | % of the step | met |
| common-mode excursion of the step |  | 8.489 | mV | reported |
| common-mode refresh ripple, peak to peak |  |  | mV | reported |
| supply current in power-down | at most 100 | 0.232 | nA | met |
| largest distance in power-down of a bias node on a block's port (ibias, iref, cascbias, pcascbias, loadbias, vxcm, vycm, vcm, cmctl, outp, outn, sum_p, sum_n) from the rail that power-down holds it at, from the same transient | at most 50 at fast_hot only | 0.2758 | mV | reported |
| wake-up time, silicon R_f | at most 1000 | 614.5 | us | met |
| wake-up time, simulated R_f |  | 520 | us | reported |

```
signoff sim signoff/detector.toml function --corner slow_cold --at vdd=1.89 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v89-function
signoff sim signoff/detector.toml linearity --corner slow_cold --at vdd=1.89 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v89-linearity
signoff sim signoff/detector.toml switches --corner slow_cold --at vdd=1.89 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v89-switches
signoff sim signoff/detector.toml stability --corner slow_cold --at vdd=1.89 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v89-stability
signoff sim signoff/detector.toml noise --corner slow_cold --at vdd=1.89 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v89-noise
signoff sim signoff/detector.toml startup --corner slow_cold --at vdd=1.89 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v89-startup
signoff sim signoff/detector.toml powerdown --corner slow_cold --at vdd=1.89 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v89-powerdown
signoff sim signoff/detector.toml wakeup --corner slow_cold --at vdd=1.89 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v89-wakeup
```

### ff_hot_1v71

ff, 1.71 V, 85 C, passives low, 17.5 core-minutes.

| row | limit | value | unit | verdict |
|---|---|---|---|---|
| full scale | at least 0.54, at most 0.66 at tt only | 0.3579 | V | reported |
| quadrant error | at most 3 | 0.3129 | % of full scale | met |
| supply current | at most 40 at tt only | 30.94 | uA | reported |
| OTA gain -vout/vsum with equalization running, fitted to the period averages of the function bench, over its gain at the frozen +10/+10 mV operating point. The refresh capacitors load each output with R_L = 1/(400 kHz C_r) beside the OTA's output resistance R_o, so the ratio is R_L/(R_L + R_o), and R_L of at least ten times R_o gives at least 10/11 | at least 0.909 | 0.9391 | of the frozen gain | met |
| largest step of the differential output at a p2 edge at +10/+10 mV. The kick grows with C_r (9.6% of full scale at 1 pF), and R_L = 1/(400 kHz C_r) of ten times R_o, which is highest at slow_cold (10.5 Mohm), allows C_r of 24 fF and so 0.21% | at most 0.21 | 0.1335 | % of full scale | met |
| the same step at the summing nodes, which see the output's kick through C_f: 5.3% of full scale at C_r of 1 pF, so 0.12% at the 24 fF that loading of ten times R_o allows | at most 0.12 | 0.08617 | % of full scale | met |
| R_f, the bench's copy |  | 10.78 | Mohm | reported |
| nonlinearity at 10 mV | at most 3 | 0.09076 | % of full scale | met |
| nonlinearity at 10.87 mV (headroom_cold) | at most 3 at slow_cold only | 0.1072 | % of full scale | reported |
| on-resistance, x matrix | at most 5 | 0.9956 | kohm | met |
| on-resistance, y matrix | at most 5 | 0.5902 | kohm | met |
| on-resistance, output matrix | at most 100 | 10.18 | kohm | met |
| resistance, CMFB refresh path | at most 100 | 284.3 | kohm | missed |
| OTA phase margin | at least 55 | 82.48 | degrees | met |
| input common-mode loop margin | at least 45 | 59.84 | degrees | met |
| x input level vxcm |  | 0.5656 | V | reported |
| y input level vycm |  | 0.8297 | V | reported |
| output noise, frozen phase 0 | at most 0.2 | 0.1862 | % of full scale rms | met |
| output noise, equalized estimate |  | 0.04915 | % of full scale rms | reported |
| CMFB overshoot after a common-mode step | at most 25 | 5.82 | % of the step | met |
| common-mode error after start-up and a stopped clock | at least -20, at most 20 | -2.963 | mV | met |
| the cmfb_stability row with margin: output common mode after a common-mode current step, SC CMFB clocked | at most 20 | 5.82 | % of the step | met |
| common-mode excursion of the step |  | 11.45 | mV | reported |
| common-mode refresh ripple, peak to peak |  |  | mV | reported |
| supply current in power-down | at most 100 | 55.79 | nA | met |
| largest distance in power-down of a bias node on a block's port (ibias, iref, cascbias, pcascbias, loadbias, vxcm, vycm, vcm, cmctl, outp, outn, sum_p, sum_n) from the rail that power-down holds it at, from the same transient | at most 50 at fast_hot only | 0.3359 | mV | reported |
| wake-up time, silicon R_f | at most 1000 | 278.6 | us | met |
| wake-up time, simulated R_f |  | 320 | us | reported |

```
signoff sim signoff/detector.toml function --corner fast_hot --at vdd=1.71 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_1v71-function
signoff sim signoff/detector.toml linearity --corner fast_hot --at vdd=1.71 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_1v71-linearity
signoff sim signoff/detector.toml switches --corner fast_hot --at vdd=1.71 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_1v71-switches
signoff sim signoff/detector.toml stability --corner fast_hot --at vdd=1.71 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_1v71-stability
signoff sim signoff/detector.toml noise --corner fast_hot --at vdd=1.71 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_1v71-noise
signoff sim signoff/detector.toml startup --corner fast_hot --at vdd=1.71 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_1v71-startup
signoff sim signoff/detector.toml powerdown --corner fast_hot --at vdd=1.71 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_1v71-powerdown
signoff sim signoff/detector.toml wakeup --corner fast_hot --at vdd=1.71 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_1v71-wakeup
```

### ss_cold_passives_low

ss, 1.71 V, -40 C, passives low, 15.8 core-minutes.

| row | limit | value | unit | verdict |
|---|---|---|---|---|
| full scale | at least 0.54, at most 0.66 at tt only | 0.7231 | V | reported |
| quadrant error | at most 3 | 0.2573 | % of full scale | met |
| supply current | at most 40 at tt only | 29.8 | uA | reported |
| OTA gain -vout/vsum with equalization running, fitted to the period averages of the function bench, over its gain at the frozen +10/+10 mV operating point. The refresh capacitors load each output with R_L = 1/(400 kHz C_r) beside the OTA's output resistance R_o, so the ratio is R_L/(R_L + R_o), and R_L of at least ten times R_o gives at least 10/11 | at least 0.909 | 0.9484 | of the frozen gain | met |
| largest step of the differential output at a p2 edge at +10/+10 mV. The kick grows with C_r (9.6% of full scale at 1 pF), and R_L = 1/(400 kHz C_r) of ten times R_o, which is highest at slow_cold (10.5 Mohm), allows C_r of 24 fF and so 0.21% | at most 0.21 | 0.1234 | % of full scale | met |
| the same step at the summing nodes, which see the output's kick through C_f: 5.3% of full scale at C_r of 1 pF, so 0.12% at the 24 fF that loading of ten times R_o allows | at most 0.12 | 0.07972 | % of full scale | met |
| R_f, the bench's copy |  | 10.78 | Mohm | reported |
| nonlinearity at 10 mV | at most 3 | 0.1905 | % of full scale | met |
| nonlinearity at 10.87 mV (headroom_cold) | at most 3 | 0.225 | % of full scale | met |
| on-resistance, x matrix | at most 5 | 1.294 | kohm | met |
| on-resistance, y matrix | at most 5 | 1.052 | kohm | met |
| on-resistance, output matrix | at most 100 | 22.35 | kohm | met |
| resistance, CMFB refresh path | at most 100 | 80.62 | kohm | met |
| OTA phase margin | at least 55 | 81.49 | degrees | met |
| input common-mode loop margin | at least 45 | 58.02 | degrees | met |
| x input level vxcm |  | 0.7127 | V | reported |
| y input level vycm |  | 0.9495 | V | reported |
| output noise, frozen phase 0 | at most 0.2 | 0.1071 | % of full scale rms | met |
| output noise, equalized estimate |  | 0.02225 | % of full scale rms | reported |
| CMFB overshoot after a common-mode step | at most 25 | 8.777 | % of the step | met |
| common-mode error after start-up and a stopped clock | at least -20, at most 20 | -4.106 | mV | met |
| the cmfb_stability row with margin: output common mode after a common-mode current step, SC CMFB clocked | at most 20 | 8.777 | % of the step | met |
| common-mode excursion of the step |  | 8.89 | mV | reported |
| common-mode refresh ripple, peak to peak |  |  | mV | reported |
| supply current in power-down | at most 100 | 0.1846 | nA | met |
| largest distance in power-down of a bias node on a block's port (ibias, iref, cascbias, pcascbias, loadbias, vxcm, vycm, vcm, cmctl, outp, outn, sum_p, sum_n) from the rail that power-down holds it at, from the same transient | at most 50 at fast_hot only | 0.1845 | mV | reported |
| wake-up time, silicon R_f | at most 1000 | 371.9 | us | met |
| wake-up time, simulated R_f |  | 320 | us | reported |

```
signoff sim benches/crossings.toml function --corner slow_cold_passives_low --samples 0 -j 1 --out build/crossings/ss_cold_passives_low-function
signoff sim benches/crossings.toml linearity --corner slow_cold_passives_low --samples 0 -j 1 --out build/crossings/ss_cold_passives_low-linearity
signoff sim benches/crossings.toml switches --corner slow_cold_passives_low --samples 0 -j 1 --out build/crossings/ss_cold_passives_low-switches
signoff sim benches/crossings.toml stability --corner slow_cold_passives_low --samples 0 -j 1 --out build/crossings/ss_cold_passives_low-stability
signoff sim benches/crossings.toml noise --corner slow_cold_passives_low --samples 0 -j 1 --out build/crossings/ss_cold_passives_low-noise
signoff sim benches/crossings.toml startup --corner slow_cold_passives_low --samples 0 -j 1 --out build/crossings/ss_cold_passives_low-startup
signoff sim benches/crossings.toml powerdown --corner slow_cold_passives_low --samples 0 -j 1 --out build/crossings/ss_cold_passives_low-powerdown
signoff sim benches/crossings.toml wakeup --corner slow_cold_passives_low --samples 0 -j 1 --out build/crossings/ss_cold_passives_low-wakeup
```

### ff_hot_passives_high

ff, 1.89 V, 85 C, passives high, 18.1 core-minutes.

| row | limit | value | unit | verdict |
|---|---|---|---|---|
| full scale | at least 0.54, at most 0.66 at tt only | 0.508 | V | reported |
| quadrant error | at most 3 | 0.1978 | % of full scale | met |
| supply current | at most 40 at tt only | 31.34 | uA | reported |
| OTA gain -vout/vsum with equalization running, fitted to the period averages of the function bench, over its gain at the frozen +10/+10 mV operating point. The refresh capacitors load each output with R_L = 1/(400 kHz C_r) beside the OTA's output resistance R_o, so the ratio is R_L/(R_L + R_o), and R_L of at least ten times R_o gives at least 10/11 | at least 0.909 | 0.939 | of the frozen gain | met |
| largest step of the differential output at a p2 edge at +10/+10 mV. The kick grows with C_r (9.6% of full scale at 1 pF), and R_L = 1/(400 kHz C_r) of ten times R_o, which is highest at slow_cold (10.5 Mohm), allows C_r of 24 fF and so 0.21% | at most 0.21 | 0.1698 | % of full scale | met |
| the same step at the summing nodes, which see the output's kick through C_f: 5.3% of full scale at C_r of 1 pF, so 0.12% at the 24 fF that loading of ten times R_o allows | at most 0.12 | 0.11 | % of full scale | met |
| R_f, the bench's copy |  | 14.59 | Mohm | reported |
| nonlinearity at 10 mV | at most 3 | 0.09394 | % of full scale | met |
| nonlinearity at 10.87 mV (headroom_cold) | at most 3 at slow_cold only | 0.111 | % of full scale | reported |
| on-resistance, x matrix | at most 5 | 0.7145 | kohm | met |
| on-resistance, y matrix | at most 5 | 0.4828 | kohm | met |
| on-resistance, output matrix | at most 100 | 8.133 | kohm | met |
| resistance, CMFB refresh path | at most 100 | 29.18 | kohm | met |
| OTA phase margin | at least 55 | 85.03 | degrees | met |
| input common-mode loop margin | at least 45 | 57.61 | degrees | met |
| x input level vxcm |  | 0.624 | V | reported |
| y input level vycm |  | 0.9748 | V | reported |
| output noise, frozen phase 0 | at most 0.2 | 0.1826 | % of full scale rms | met |
| output noise, equalized estimate |  | 0.04802 | % of full scale rms | reported |
| CMFB overshoot after a common-mode step | at most 25 | 14.12 | % of the step | met |
| common-mode error after start-up and a stopped clock | at least -20, at most 20 | 2.908 | mV | met |
| the cmfb_stability row with margin: output common mode after a common-mode current step, SC CMFB clocked | at most 20 | 14.12 | % of the step | met |
| common-mode excursion of the step |  | 20.63 | mV | reported |
| common-mode refresh ripple, peak to peak |  |  | mV | reported |
| supply current in power-down | at most 100 | 75.4 | nA | met |
| largest distance in power-down of a bias node on a block's port (ibias, iref, cascbias, pcascbias, loadbias, vxcm, vycm, vcm, cmctl, outp, outn, sum_p, sum_n) from the rail that power-down holds it at, from the same transient | at most 50 at fast_hot only | 0.4796 | mV | reported |
| wake-up time, silicon R_f | at most 1000 | 434.8 | us | met |
| wake-up time, simulated R_f |  | 510 | us | reported |

```
signoff sim benches/crossings.toml function --corner fast_hot_passives_high --samples 0 -j 1 --out build/crossings/ff_hot_passives_high-function
signoff sim benches/crossings.toml linearity --corner fast_hot_passives_high --samples 0 -j 1 --out build/crossings/ff_hot_passives_high-linearity
signoff sim benches/crossings.toml switches --corner fast_hot_passives_high --samples 0 -j 1 --out build/crossings/ff_hot_passives_high-switches
signoff sim benches/crossings.toml stability --corner fast_hot_passives_high --samples 0 -j 1 --out build/crossings/ff_hot_passives_high-stability
signoff sim benches/crossings.toml noise --corner fast_hot_passives_high --samples 0 -j 1 --out build/crossings/ff_hot_passives_high-noise
signoff sim benches/crossings.toml startup --corner fast_hot_passives_high --samples 0 -j 1 --out build/crossings/ff_hot_passives_high-startup
signoff sim benches/crossings.toml powerdown --corner fast_hot_passives_high --samples 0 -j 1 --out build/crossings/ff_hot_passives_high-powerdown
signoff sim benches/crossings.toml wakeup --corner fast_hot_passives_high --samples 0 -j 1 --out build/crossings/ff_hot_passives_high-wakeup
```

### tt_cold

tt, 1.8 V, -40 C, passives typical, 16.5 core-minutes.

| row | limit | value | unit | verdict |
|---|---|---|---|---|
| full scale | at least 0.54, at most 0.66 at tt only | 0.8705 | V | reported |
| quadrant error | at most 3 | 0.2069 | % of full scale | met |
| supply current | at most 40 at tt only | 30.17 | uA | reported |
| OTA gain -vout/vsum with equalization running, fitted to the period averages of the function bench, over its gain at the frozen +10/+10 mV operating point. The refresh capacitors load each output with R_L = 1/(400 kHz C_r) beside the OTA's output resistance R_o, so the ratio is R_L/(R_L + R_o), and R_L of at least ten times R_o gives at least 10/11 | at least 0.909 | 0.9506 | of the frozen gain | met |
| largest step of the differential output at a p2 edge at +10/+10 mV. The kick grows with C_r (9.6% of full scale at 1 pF), and R_L = 1/(400 kHz C_r) of ten times R_o, which is highest at slow_cold (10.5 Mohm), allows C_r of 24 fF and so 0.21% | at most 0.21 | 0.1436 | % of full scale | met |
| the same step at the summing nodes, which see the output's kick through C_f: 5.3% of full scale at C_r of 1 pF, so 0.12% at the 24 fF that loading of ten times R_o allows | at most 0.12 | 0.09279 | % of full scale | met |
| R_f, the bench's copy |  | 12.69 | Mohm | reported |
| nonlinearity at 10 mV | at most 3 | 0.1925 | % of full scale | met |
| nonlinearity at 10.87 mV (headroom_cold) | at most 3 | 0.2275 | % of full scale | met |
| on-resistance, x matrix | at most 5 | 0.7222 | kohm | met |
| on-resistance, y matrix | at most 5 | 0.6059 | kohm | met |
| on-resistance, output matrix | at most 100 | 10.5 | kohm | met |
| resistance, CMFB refresh path | at most 100 | 39.11 | kohm | met |
| OTA phase margin | at least 55 | 83.81 | degrees | met |
| input common-mode loop margin | at least 45 | 59.6 | degrees | met |
| x input level vxcm |  | 0.7269 | V | reported |
| y input level vycm |  | 1.007 | V | reported |
| output noise, frozen phase 0 | at most 0.2 | 0.1062 | % of full scale rms | met |
| output noise, equalized estimate |  | 0.02198 | % of full scale rms | reported |
| CMFB overshoot after a common-mode step | at most 25 | 7.926 | % of the step | met |
| common-mode error after start-up and a stopped clock | at least -20, at most 20 | -3.097 | mV | met |
| the cmfb_stability row with margin: output common mode after a common-mode current step, SC CMFB clocked | at most 20 | 7.926 | % of the step | met |
| common-mode excursion of the step |  | 8.573 | mV | reported |
| common-mode refresh ripple, peak to peak |  |  | mV | reported |
| supply current in power-down | at most 100 | 0.2077 | nA | met |
| largest distance in power-down of a bias node on a block's port (ibias, iref, cascbias, pcascbias, loadbias, vxcm, vycm, vcm, cmctl, outp, outn, sum_p, sum_n) from the rail that power-down holds it at, from the same transient | at most 50 at fast_hot only | 0.2292 | mV | reported |
| wake-up time, silicon R_f | at most 1000 | 480.5 | us | met |
| wake-up time, simulated R_f |  | 410 | us | reported |

```
signoff sim signoff/detector.toml function --corner tt --at temp=-40 --samples 0 -j 1 --out build/crossings/tt_cold-function
signoff sim signoff/detector.toml linearity --corner tt --at temp=-40 --samples 0 -j 1 --out build/crossings/tt_cold-linearity
signoff sim signoff/detector.toml switches --corner tt --at temp=-40 --samples 0 -j 1 --out build/crossings/tt_cold-switches
signoff sim signoff/detector.toml stability --corner tt --at temp=-40 --samples 0 -j 1 --out build/crossings/tt_cold-stability
signoff sim signoff/detector.toml noise --corner tt --at temp=-40 --samples 0 -j 1 --out build/crossings/tt_cold-noise
signoff sim signoff/detector.toml startup --corner tt --at temp=-40 --samples 0 -j 1 --out build/crossings/tt_cold-startup
signoff sim signoff/detector.toml powerdown --corner tt --at temp=-40 --samples 0 -j 1 --out build/crossings/tt_cold-powerdown
signoff sim signoff/detector.toml wakeup --corner tt --at temp=-40 --samples 0 -j 1 --out build/crossings/tt_cold-wakeup
```

### tt_hot

tt, 1.8 V, 85 C, passives typical, 17.3 core-minutes.

| row | limit | value | unit | verdict |
|---|---|---|---|---|
| full scale | at least 0.54, at most 0.66 at tt only | 0.432 | V | reported |
| quadrant error | at most 3 | 0.2623 | % of full scale | met |
| supply current | at most 40 at tt only | 30.98 | uA | reported |
| OTA gain -vout/vsum with equalization running, fitted to the period averages of the function bench, over its gain at the frozen +10/+10 mV operating point. The refresh capacitors load each output with R_L = 1/(400 kHz C_r) beside the OTA's output resistance R_o, so the ratio is R_L/(R_L + R_o), and R_L of at least ten times R_o gives at least 10/11 | at least 0.909 | 0.9406 | of the frozen gain | met |
| largest step of the differential output at a p2 edge at +10/+10 mV. The kick grows with C_r (9.6% of full scale at 1 pF), and R_L = 1/(400 kHz C_r) of ten times R_o, which is highest at slow_cold (10.5 Mohm), allows C_r of 24 fF and so 0.21% | at most 0.21 | 0.1499 | % of full scale | met |
| the same step at the summing nodes, which see the output's kick through C_f: 5.3% of full scale at C_r of 1 pF, so 0.12% at the 24 fF that loading of ten times R_o allows | at most 0.12 | 0.09692 | % of full scale | met |
| R_f, the bench's copy |  | 12.69 | Mohm | reported |
| nonlinearity at 10 mV | at most 3 | 0.09269 | % of full scale | met |
| nonlinearity at 10.87 mV (headroom_cold) | at most 3 at slow_cold only | 0.1095 | % of full scale | reported |
| on-resistance, x matrix | at most 5 | 0.9523 | kohm | met |
| on-resistance, y matrix | at most 5 | 0.615 | kohm | met |
| on-resistance, output matrix | at most 100 | 12 | kohm | met |
| resistance, CMFB refresh path | at most 100 | 43.16 | kohm | met |
| OTA phase margin | at least 55 | 83.82 | degrees | met |
| input common-mode loop margin | at least 45 | 60.03 | degrees | met |
| x input level vxcm |  | 0.6092 | V | reported |
| y input level vycm |  | 0.9156 | V | reported |
| output noise, frozen phase 0 | at most 0.2 | 0.1844 | % of full scale rms | met |
| output noise, equalized estimate |  | 0.04857 | % of full scale rms | reported |
| CMFB overshoot after a common-mode step | at most 25 | 6.838 | % of the step | met |
| common-mode error after start-up and a stopped clock | at least -20, at most 20 | -1.856 | mV | met |
| the cmfb_stability row with margin: output common mode after a common-mode current step, SC CMFB clocked | at most 20 | 6.838 | % of the step | met |
| common-mode excursion of the step |  | 11.45 | mV | reported |
| common-mode refresh ripple, peak to peak |  |  | mV | reported |
| supply current in power-down | at most 100 | 12.23 | nA | met |
| largest distance in power-down of a bias node on a block's port (ibias, iref, cascbias, pcascbias, loadbias, vxcm, vycm, vcm, cmctl, outp, outn, sum_p, sum_n) from the rail that power-down holds it at, from the same transient | at most 50 at fast_hot only | 0.4003 | mV | reported |
| wake-up time, silicon R_f | at most 1000 | 353.2 | us | met |
| wake-up time, simulated R_f |  | 410 | us | reported |

```
signoff sim signoff/detector.toml function --corner tt --at temp=85 --samples 0 -j 1 --out build/crossings/tt_hot-function
signoff sim signoff/detector.toml linearity --corner tt --at temp=85 --samples 0 -j 1 --out build/crossings/tt_hot-linearity
signoff sim signoff/detector.toml switches --corner tt --at temp=85 --samples 0 -j 1 --out build/crossings/tt_hot-switches
signoff sim signoff/detector.toml stability --corner tt --at temp=85 --samples 0 -j 1 --out build/crossings/tt_hot-stability
signoff sim signoff/detector.toml noise --corner tt --at temp=85 --samples 0 -j 1 --out build/crossings/tt_hot-noise
signoff sim signoff/detector.toml startup --corner tt --at temp=85 --samples 0 -j 1 --out build/crossings/tt_hot-startup
signoff sim signoff/detector.toml powerdown --corner tt --at temp=85 --samples 0 -j 1 --out build/crossings/tt_hot-powerdown
signoff sim signoff/detector.toml wakeup --corner tt --at temp=85 --samples 0 -j 1 --out build/crossings/tt_hot-wakeup
```
<!-- end of results -->

## Findings

The results above are from `make -j5 crossing-runs` on commit 9f90e07 and the seven linearity runs on commit ef10602, then `python3 scripts/crossings.py build/crossings --doc doc/crossings.md`, with the extracted core. Full scale and supply current are reported only. The noise is 0.182 to 0.186% of the equalized full scale at the hot crossings and 0.106 to 0.107% at the cold ones. The power-down current is 55.8 nA at ff_hot_1v71 and 75.4 nA at ff_hot_passives_high, and the wake-up is longest at the two slow-cold crossings (614 us) and 481 us at tt_cold. One row is not met, and it stands in signoff/pending.

### The CMFB's refresh path at ff_hot_1v71

switch_cmfb reads 284 kohm at ff_hot_1v71 against 100 kohm. The switches bench sweeps the output from 0.20 to 1.50 V, and the figure stays between 23 and 38 kohm up to 1.35 V, then rises to 50, 99 and 284 kohm at 1.40, 1.45 and 1.50 V (the deck of that run with each level printed). The bench takes the real part of the path's phase-2 transfer impedance at 10 and 100 MHz since the W1 change (commit 6f62225), after the 135b918 set, and through the 10 fF refresh capacitor that real part also carries any conductance across the capacitor, which a leak of about 0.1 uS at 10 MHz turns into about 250 kohm. In operation the outputs stay within half of the 0.36 V full scale of vcm at that supply, 0.67 to 1.04 V, and fast_hot at 1.89 V gives 30.9 kohm, but the row holds over the bench's whole range. In phase 1 the refresh capacitor is shorted and its plates are held by nothing else, so at 85 C they settle where the off switches' leakage puts them. In the deck of that run, with an operating point at each level, the phase-1 plates sat at 0.59 V with the output at 0.90 V, 1.06 V at 1.30 V, 1.39 V at 1.40 V and 1.50 V at 1.50 V. Once they follow the output, the off output switches (xs9, xs10) and the off cmctl switch (xs11) carry a conductance into the phase-1 admittance, which the bench subtracts as if it held only the sense capacitor and the DC path, and the real part of the phase-2 admittance at 10 MHz also doubles (5.4e-8 S at 0.90 V, 1.1e-7 S at 1.50 V). Whether the mend belongs in the bench or in the circuit (the plates held at a defined level in phase 1) is not decided yet.

### False operating points of the linearity bench

On commit 622355b the linearity bench's full-scale operating point at tt_hot solved with the outputs 2.25 kV from vcm, a false solution of the xhigh_po bodies, and on commit 9f90e07, with the wider Y quad, tt_hot solved correctly but the point x = +6 mV, y = +10 mV at ff_hot_1v71 solved with vcm at 15.5 kV. A `.nodeset` of vcm, and on 622355b of the outputs as well, did not avoid either. Since commit ef10602 the deck solves a point again by source stepping alone when vcm or the output common mode lands more than 0.1 V from mid-supply. At ff_hot_1v71 that gives 0.0908%, and every other point and crossing solves at the first attempt with the figures of commit 9f90e07.

### Common-mode step

The first set of runs, on the circuit before the CMFB repair (1 pF refresh capacitors), missed cmfb_stability at ss_cold_passives_low with 26.65% against 25%, and came within 1.5% of the limit at the other cold crossings. With the repaired CMFB the figure was 3.0 to 4.1% at every crossing on commit 0b97d9f, and it is 5.8 to 14.1% with the chopped OTA (results above). The step bench takes the overshoot as the largest swing past the final value over the largest departure from it, as the design notes explain. The `cmstep` bench of `benches/crossings.toml` applies the startup bench's 200 nA step 200 us after the operating point instead of after the 1 ms supply ramp, in 1.5 core-minutes against 12, and was used to compare CMFB variants:

```
signoff sim benches/crossings.toml cmstep --corner slow_cold_passives_low --samples 0 -j 1 --out build/diagnosis/cmstep-passives_low
```

### Noise at 85 C

The frozen-phase noise follows temperature rather than process, supply or passives. Every hot crossing gives 0.182 to 0.186% of the equalized full scale against 0.2%, as fast_hot does, and every cold crossing 0.106 to 0.107%. Nearly all of it is the core's 1/f noise, measured against a full scale that shrinks as the devices warm. No crossing is worse than fast_hot, so the fast_hot row covers it.

### Input levels

The switches bench sets its own input levels and sweeps vxcm over 0.55 to 0.8 V and vycm over 0.8 to 1.25 V, so the stability bench prints both levels from the bias block's operating point. In the first set of runs vxcm lay between 0.566 V (ff_hot_1v71) and 0.770 V (ss_cold_1v89), and vycm between 0.830 V and 1.092 V, inside the swept ranges with 16 mV (x) and 30 mV (y) to spare at the bottom at ff_hot_1v71. The bias block's input-level replicas were not changed since.

### A false operating point

In the set of runs before the CMFB's divider was changed, the linearity bench at tt_cold printed an overflow in the CMFB's DC-path resistor during one operating point, and signoff voided the run although gmin stepping then converged to the right solution. The same overflow later voided two runs of a CI run, which is why every operating point now starts with gmin stepping.

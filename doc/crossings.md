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

## Running

`make crossings` empties `build/crossings`, runs the 42 runs two at a time, prints a summary table and exits non-zero when a run leaves a row unmeasured. Each run is one `signoff sim` of one bench at one crossing, with `--samples 0 -j 1` and its own folder `build/crossings/CROSSING-BENCH`. Its printout, with the command on the first line, is kept in `build/crossings/CROSSING-BENCH.txt` and its processor time in the `.time` file beside it. One run can be repeated alone, for example `make build/crossings/tt_hot-noise.txt`.

The passive crossings have no corner in `signoff/detector.toml`. `benches/crossings.toml` includes that configuration, and with it the locked limits, its cells and its benches, and adds the two corners. It lies outside `signoff/`, so CI never runs it.

`python3 scripts/crossings.py build/crossings --doc doc/crossings.md` rewrites the results section below from the run folders. The findings are written by hand.

## Judging

A row that the specification holds at every corner is judged at each crossing as `signoff sim` judges it. Full scale moves with temperature and process, so the full-scale row (0.54 to 0.66 V) applies at tt only, and supply current is stated at tt only. At the crossings both are reported and not judged. `--corner` replaces each row's own corners, so headroom_cold runs at every crossing. It is judged only at the cold crossings, where R_f on silicon is higher than simulated, and is reported elsewhere.

## Results

Every row that the specification holds at every corner is met at every crossing. The set below was made on the circuit of commit 135b918, with the chopped OTA, by one `make -j8 crossing-runs` in a fresh clone. Core-minutes are the processor time of each `signoff sim` and its simulations.

<!-- results: written by scripts/crossings.py -->
The whole set took 111 core-minutes. In the overview, X marks a row held at every corner that is missed at the crossing, and -- a row that was not measured.

| figure | ss_cold_1v71 | ss_cold_1v89 | ff_hot_1v71 | ss_cold_passives_low | ff_hot_passives_high | tt_cold | tt_hot |
|---|---|---|---|---|---|---|---|
| full scale, V | 0.9997 | 1.003 | 0.3632 | 0.721 | 0.5128 | 0.8655 | 0.437 |
| quadrant error, % of full scale | 0.1595 | 0.1603 | 0.2978 | 0.2502 | 0.1923 | 0.2005 | 0.2512 |
| supply current, uA | 27.67 | 28.32 | 29.12 | 27.82 | 29.62 | 28.16 | 28.95 |
| nonlinearity at 10 mV, % of full scale | 0.1941 | 0.1934 | 0.09084 | 0.1905 | 0.09412 | 0.1925 | 0.09282 |
| nonlinearity at 10.87 mV (headroom_cold), % of full scale | 0.2488 | 0.2293 | 0.1073 | 0.2251 | 0.1111 | 0.2276 | 0.1097 |
| on-resistance, x matrix, kohm | 1.287 | 0.6744 | 0.9937 | 1.287 | 0.7136 | 0.7203 | 0.9508 |
| on-resistance, y matrix, kohm | 1.052 | 0.6646 | 0.5902 | 1.052 | 0.4826 | 0.6059 | 0.615 |
| on-resistance, output matrix, kohm | 22.22 | 12.95 | 10.16 | 22.22 | 8.121 | 10.46 | 11.98 |
| on-resistance, CMFB switches, kohm | 37.94 | 24.03 | 16.49 | 37.94 | 13.66 | 19.21 | 18.92 |
| OTA phase margin, degrees | 84.8 | 85.26 | 83.22 | 82.28 | 85.78 | 84.55 | 84.6 |
| input common-mode loop margin, degrees | 61.02 | 56.9 | 56.13 | 59.82 | 54.74 | 56.96 | 55.65 |
| output noise, frozen phase 0, % of full scale rms | 0.1132 | 0.1133 | 0.1885 | 0.113 | 0.1874 | 0.113 | 0.1882 |
| CMFB overshoot after a common-mode step, % of the step | 5.058 | 5.206 | 5.153 | 6.453 | 3.866 | 4.786 | 3.738 |
| common-mode error after start-up and a stopped clock, mV | -6.719 | -6.377 | -6.52 | -7.268 | -5.972 | -6.759 | -5.993 |
| core-minutes | 15.4 | 15.6 | 16.2 | 15.2 | 16.2 | 15.4 | 16.5 |

### ss_cold_1v71

ss, 1.71 V, -40 C, passives high (the slow_cold corner), 15.4 core-minutes.

| row | limit | value | unit | verdict |
|---|---|---|---|---|
| full scale | at least 0.54, at most 0.66 at tt only | 0.9997 | V | reported |
| quadrant error | at most 3 | 0.1595 | % of full scale | met |
| supply current | at most 40 at tt only | 27.67 | uA | reported |
| OTA gain -vout/vsum with equalization running, fitted to the period averages of the function bench, over its gain at the frozen +10/+10 mV operating point. The refresh capacitors load each output with R_L = 1/(400 kHz C_r) beside the OTA's output resistance R_o, so the ratio is R_L/(R_L + R_o), and R_L of at least ten times R_o gives at least 10/11 | at least 0.909 | 0.9459 | of the frozen gain | met |
| largest step of the differential output at a p2 edge at +10/+10 mV. The kick grows with C_r (9.6% of full scale at 1 pF), and R_L = 1/(400 kHz C_r) of ten times R_o, which is highest at slow_cold (10.5 Mohm), allows C_r of 24 fF and so 0.21% | at most 0.21 | 0.1557 | % of full scale | met |
| the same step at the summing nodes, which see the output's kick through C_f: 5.3% of full scale at C_r of 1 pF, so 0.12% at the 24 fF that loading of ten times R_o allows | at most 0.12 | 0.1009 | % of full scale | met |
| R_f, the bench's copy |  | 14.59 | Mohm | reported |
| nonlinearity at 10 mV | at most 3 | 0.1941 | % of full scale | met |
| nonlinearity at 10.87 mV (headroom_cold) | at most 3 | 0.2488 | % of full scale | met |
| on-resistance, x matrix | at most 5 | 1.287 | kohm | met |
| on-resistance, y matrix | at most 5 | 1.052 | kohm | met |
| on-resistance, output matrix | at most 100 | 22.22 | kohm | met |
| on-resistance, CMFB switches | at most 100 | 37.94 | kohm | met |
| OTA phase margin | at least 55 | 84.8 | degrees | met |
| input common-mode loop margin | at least 45 | 61.02 | degrees | met |
| x input level vxcm |  | 0.7657 | V | reported |
| y input level vycm |  | 1.082 | V | reported |
| output noise, frozen phase 0 | at most 0.2 | 0.1132 | % of full scale rms | met |
| output noise, equalized estimate |  | 0.02052 | % of full scale rms | reported |
| CMFB overshoot after a common-mode step | at most 25 | 5.058 | % of the step | met |
| common-mode error after start-up and a stopped clock | at least -20, at most 20 | -6.719 | mV | met |
| the cmfb_stability row with margin: output common mode after a common-mode current step, SC CMFB clocked | at most 20 | 5.058 | % of the step | met |
| common-mode excursion of the step |  | 14.2 | mV | reported |
| common-mode refresh ripple, peak to peak |  |  | mV | reported |

```
signoff sim signoff/detector.toml function --corner slow_cold --at vdd=1.71 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v71-function
signoff sim signoff/detector.toml linearity --corner slow_cold --at vdd=1.71 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v71-linearity
signoff sim signoff/detector.toml switches --corner slow_cold --at vdd=1.71 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v71-switches
signoff sim signoff/detector.toml stability --corner slow_cold --at vdd=1.71 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v71-stability
signoff sim signoff/detector.toml noise --corner slow_cold --at vdd=1.71 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v71-noise
signoff sim signoff/detector.toml startup --corner slow_cold --at vdd=1.71 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v71-startup
```

### ss_cold_1v89

ss, 1.89 V, -40 C, passives high, 15.6 core-minutes.

| row | limit | value | unit | verdict |
|---|---|---|---|---|
| full scale | at least 0.54, at most 0.66 at tt only | 1.003 | V | reported |
| quadrant error | at most 3 | 0.1603 | % of full scale | met |
| supply current | at most 40 at tt only | 28.32 | uA | reported |
| OTA gain -vout/vsum with equalization running, fitted to the period averages of the function bench, over its gain at the frozen +10/+10 mV operating point. The refresh capacitors load each output with R_L = 1/(400 kHz C_r) beside the OTA's output resistance R_o, so the ratio is R_L/(R_L + R_o), and R_L of at least ten times R_o gives at least 10/11 | at least 0.909 | 0.9468 | of the frozen gain | met |
| largest step of the differential output at a p2 edge at +10/+10 mV. The kick grows with C_r (9.6% of full scale at 1 pF), and R_L = 1/(400 kHz C_r) of ten times R_o, which is highest at slow_cold (10.5 Mohm), allows C_r of 24 fF and so 0.21% | at most 0.21 | 0.1577 | % of full scale | met |
| the same step at the summing nodes, which see the output's kick through C_f: 5.3% of full scale at C_r of 1 pF, so 0.12% at the 24 fF that loading of ten times R_o allows | at most 0.12 | 0.1022 | % of full scale | met |
| R_f, the bench's copy |  | 14.59 | Mohm | reported |
| nonlinearity at 10 mV | at most 3 | 0.1934 | % of full scale | met |
| nonlinearity at 10.87 mV (headroom_cold) | at most 3 | 0.2293 | % of full scale | met |
| on-resistance, x matrix | at most 5 | 0.6744 | kohm | met |
| on-resistance, y matrix | at most 5 | 0.6646 | kohm | met |
| on-resistance, output matrix | at most 100 | 12.95 | kohm | met |
| on-resistance, CMFB switches | at most 100 | 24.03 | kohm | met |
| OTA phase margin | at least 55 | 85.26 | degrees | met |
| input common-mode loop margin | at least 45 | 56.9 | degrees | met |
| x input level vxcm |  | 0.7701 | V | reported |
| y input level vycm |  | 1.092 | V | reported |
| output noise, frozen phase 0 | at most 0.2 | 0.1133 | % of full scale rms | met |
| output noise, equalized estimate |  | 0.02051 | % of full scale rms | reported |
| CMFB overshoot after a common-mode step | at most 25 | 5.206 | % of the step | met |
| common-mode error after start-up and a stopped clock | at least -20, at most 20 | -6.377 | mV | met |
| the cmfb_stability row with margin: output common mode after a common-mode current step, SC CMFB clocked | at most 20 | 5.206 | % of the step | met |
| common-mode excursion of the step |  | 13.82 | mV | reported |
| common-mode refresh ripple, peak to peak |  |  | mV | reported |

```
signoff sim signoff/detector.toml function --corner slow_cold --at vdd=1.89 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v89-function
signoff sim signoff/detector.toml linearity --corner slow_cold --at vdd=1.89 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v89-linearity
signoff sim signoff/detector.toml switches --corner slow_cold --at vdd=1.89 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v89-switches
signoff sim signoff/detector.toml stability --corner slow_cold --at vdd=1.89 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v89-stability
signoff sim signoff/detector.toml noise --corner slow_cold --at vdd=1.89 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v89-noise
signoff sim signoff/detector.toml startup --corner slow_cold --at vdd=1.89 --at temp=-40 --samples 0 -j 1 --out build/crossings/ss_cold_1v89-startup
```

### ff_hot_1v71

ff, 1.71 V, 85 C, passives low, 16.2 core-minutes.

| row | limit | value | unit | verdict |
|---|---|---|---|---|
| full scale | at least 0.54, at most 0.66 at tt only | 0.3632 | V | reported |
| quadrant error | at most 3 | 0.2978 | % of full scale | met |
| supply current | at most 40 at tt only | 29.12 | uA | reported |
| OTA gain -vout/vsum with equalization running, fitted to the period averages of the function bench, over its gain at the frozen +10/+10 mV operating point. The refresh capacitors load each output with R_L = 1/(400 kHz C_r) beside the OTA's output resistance R_o, so the ratio is R_L/(R_L + R_o), and R_L of at least ten times R_o gives at least 10/11 | at least 0.909 | 0.9434 | of the frozen gain | met |
| largest step of the differential output at a p2 edge at +10/+10 mV. The kick grows with C_r (9.6% of full scale at 1 pF), and R_L = 1/(400 kHz C_r) of ten times R_o, which is highest at slow_cold (10.5 Mohm), allows C_r of 24 fF and so 0.21% | at most 0.21 | 0.131 | % of full scale | met |
| the same step at the summing nodes, which see the output's kick through C_f: 5.3% of full scale at C_r of 1 pF, so 0.12% at the 24 fF that loading of ten times R_o allows | at most 0.12 | 0.08454 | % of full scale | met |
| R_f, the bench's copy |  | 10.78 | Mohm | reported |
| nonlinearity at 10 mV | at most 3 | 0.09084 | % of full scale | met |
| nonlinearity at 10.87 mV (headroom_cold) | at most 3 at slow_cold only | 0.1073 | % of full scale | reported |
| on-resistance, x matrix | at most 5 | 0.9937 | kohm | met |
| on-resistance, y matrix | at most 5 | 0.5902 | kohm | met |
| on-resistance, output matrix | at most 100 | 10.16 | kohm | met |
| on-resistance, CMFB switches | at most 100 | 16.49 | kohm | met |
| OTA phase margin | at least 55 | 83.22 | degrees | met |
| input common-mode loop margin | at least 45 | 56.13 | degrees | met |
| x input level vxcm |  | 0.5656 | V | reported |
| y input level vycm |  | 0.8297 | V | reported |
| output noise, frozen phase 0 | at most 0.2 | 0.1885 | % of full scale rms | met |
| output noise, equalized estimate |  | 0.04453 | % of full scale rms | reported |
| CMFB overshoot after a common-mode step | at most 25 | 5.153 | % of the step | met |
| common-mode error after start-up and a stopped clock | at least -20, at most 20 | -6.52 | mV | met |
| the cmfb_stability row with margin: output common mode after a common-mode current step, SC CMFB clocked | at most 20 | 5.153 | % of the step | met |
| common-mode excursion of the step |  | 18.96 | mV | reported |
| common-mode refresh ripple, peak to peak |  |  | mV | reported |

```
signoff sim signoff/detector.toml function --corner fast_hot --at vdd=1.71 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_1v71-function
signoff sim signoff/detector.toml linearity --corner fast_hot --at vdd=1.71 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_1v71-linearity
signoff sim signoff/detector.toml switches --corner fast_hot --at vdd=1.71 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_1v71-switches
signoff sim signoff/detector.toml stability --corner fast_hot --at vdd=1.71 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_1v71-stability
signoff sim signoff/detector.toml noise --corner fast_hot --at vdd=1.71 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_1v71-noise
signoff sim signoff/detector.toml startup --corner fast_hot --at vdd=1.71 --at temp=85 --samples 0 -j 1 --out build/crossings/ff_hot_1v71-startup
```

### ss_cold_passives_low

ss, 1.71 V, -40 C, passives low, 15.2 core-minutes.

| row | limit | value | unit | verdict |
|---|---|---|---|---|
| full scale | at least 0.54, at most 0.66 at tt only | 0.721 | V | reported |
| quadrant error | at most 3 | 0.2502 | % of full scale | met |
| supply current | at most 40 at tt only | 27.82 | uA | reported |
| OTA gain -vout/vsum with equalization running, fitted to the period averages of the function bench, over its gain at the frozen +10/+10 mV operating point. The refresh capacitors load each output with R_L = 1/(400 kHz C_r) beside the OTA's output resistance R_o, so the ratio is R_L/(R_L + R_o), and R_L of at least ten times R_o gives at least 10/11 | at least 0.909 | 0.9516 | of the frozen gain | met |
| largest step of the differential output at a p2 edge at +10/+10 mV. The kick grows with C_r (9.6% of full scale at 1 pF), and R_L = 1/(400 kHz C_r) of ten times R_o, which is highest at slow_cold (10.5 Mohm), allows C_r of 24 fF and so 0.21% | at most 0.21 | 0.1214 | % of full scale | met |
| the same step at the summing nodes, which see the output's kick through C_f: 5.3% of full scale at C_r of 1 pF, so 0.12% at the 24 fF that loading of ten times R_o allows | at most 0.12 | 0.07839 | % of full scale | met |
| R_f, the bench's copy |  | 10.78 | Mohm | reported |
| nonlinearity at 10 mV | at most 3 | 0.1905 | % of full scale | met |
| nonlinearity at 10.87 mV (headroom_cold) | at most 3 | 0.2251 | % of full scale | met |
| on-resistance, x matrix | at most 5 | 1.287 | kohm | met |
| on-resistance, y matrix | at most 5 | 1.052 | kohm | met |
| on-resistance, output matrix | at most 100 | 22.22 | kohm | met |
| on-resistance, CMFB switches | at most 100 | 37.94 | kohm | met |
| OTA phase margin | at least 55 | 82.28 | degrees | met |
| input common-mode loop margin | at least 45 | 59.82 | degrees | met |
| x input level vxcm |  | 0.7127 | V | reported |
| y input level vycm |  | 0.9495 | V | reported |
| output noise, frozen phase 0 | at most 0.2 | 0.113 | % of full scale rms | met |
| output noise, equalized estimate |  | 0.02066 | % of full scale rms | reported |
| CMFB overshoot after a common-mode step | at most 25 | 6.453 | % of the step | met |
| common-mode error after start-up and a stopped clock | at least -20, at most 20 | -7.268 | mV | met |
| the cmfb_stability row with margin: output common mode after a common-mode current step, SC CMFB clocked | at most 20 | 6.453 | % of the step | met |
| common-mode excursion of the step |  | 15.01 | mV | reported |
| common-mode refresh ripple, peak to peak |  |  | mV | reported |

```
signoff sim benches/crossings.toml function --corner slow_cold_passives_low --samples 0 -j 1 --out build/crossings/ss_cold_passives_low-function
signoff sim benches/crossings.toml linearity --corner slow_cold_passives_low --samples 0 -j 1 --out build/crossings/ss_cold_passives_low-linearity
signoff sim benches/crossings.toml switches --corner slow_cold_passives_low --samples 0 -j 1 --out build/crossings/ss_cold_passives_low-switches
signoff sim benches/crossings.toml stability --corner slow_cold_passives_low --samples 0 -j 1 --out build/crossings/ss_cold_passives_low-stability
signoff sim benches/crossings.toml noise --corner slow_cold_passives_low --samples 0 -j 1 --out build/crossings/ss_cold_passives_low-noise
signoff sim benches/crossings.toml startup --corner slow_cold_passives_low --samples 0 -j 1 --out build/crossings/ss_cold_passives_low-startup
```

### ff_hot_passives_high

ff, 1.89 V, 85 C, passives high, 16.2 core-minutes.

| row | limit | value | unit | verdict |
|---|---|---|---|---|
| full scale | at least 0.54, at most 0.66 at tt only | 0.5128 | V | reported |
| quadrant error | at most 3 | 0.1923 | % of full scale | met |
| supply current | at most 40 at tt only | 29.62 | uA | reported |
| OTA gain -vout/vsum with equalization running, fitted to the period averages of the function bench, over its gain at the frozen +10/+10 mV operating point. The refresh capacitors load each output with R_L = 1/(400 kHz C_r) beside the OTA's output resistance R_o, so the ratio is R_L/(R_L + R_o), and R_L of at least ten times R_o gives at least 10/11 | at least 0.909 | 0.9431 | of the frozen gain | met |
| largest step of the differential output at a p2 edge at +10/+10 mV. The kick grows with C_r (9.6% of full scale at 1 pF), and R_L = 1/(400 kHz C_r) of ten times R_o, which is highest at slow_cold (10.5 Mohm), allows C_r of 24 fF and so 0.21% | at most 0.21 | 0.166 | % of full scale | met |
| the same step at the summing nodes, which see the output's kick through C_f: 5.3% of full scale at C_r of 1 pF, so 0.12% at the 24 fF that loading of ten times R_o allows | at most 0.12 | 0.1075 | % of full scale | met |
| R_f, the bench's copy |  | 14.59 | Mohm | reported |
| nonlinearity at 10 mV | at most 3 | 0.09412 | % of full scale | met |
| nonlinearity at 10.87 mV (headroom_cold) | at most 3 at slow_cold only | 0.1111 | % of full scale | reported |
| on-resistance, x matrix | at most 5 | 0.7136 | kohm | met |
| on-resistance, y matrix | at most 5 | 0.4826 | kohm | met |
| on-resistance, output matrix | at most 100 | 8.121 | kohm | met |
| on-resistance, CMFB switches | at most 100 | 13.66 | kohm | met |
| OTA phase margin | at least 55 | 85.78 | degrees | met |
| input common-mode loop margin | at least 45 | 54.74 | degrees | met |
| x input level vxcm |  | 0.624 | V | reported |
| y input level vycm |  | 0.9748 | V | reported |
| output noise, frozen phase 0 | at most 0.2 | 0.1874 | % of full scale rms | met |
| output noise, equalized estimate |  | 0.044 | % of full scale rms | reported |
| CMFB overshoot after a common-mode step | at most 25 | 3.866 | % of the step | met |
| common-mode error after start-up and a stopped clock | at least -20, at most 20 | -5.972 | mV | met |
| the cmfb_stability row with margin: output common mode after a common-mode current step, SC CMFB clocked | at most 20 | 3.866 | % of the step | met |
| common-mode excursion of the step |  | 17.38 | mV | reported |
| common-mode refresh ripple, peak to peak |  |  | mV | reported |

```
signoff sim benches/crossings.toml function --corner fast_hot_passives_high --samples 0 -j 1 --out build/crossings/ff_hot_passives_high-function
signoff sim benches/crossings.toml linearity --corner fast_hot_passives_high --samples 0 -j 1 --out build/crossings/ff_hot_passives_high-linearity
signoff sim benches/crossings.toml switches --corner fast_hot_passives_high --samples 0 -j 1 --out build/crossings/ff_hot_passives_high-switches
signoff sim benches/crossings.toml stability --corner fast_hot_passives_high --samples 0 -j 1 --out build/crossings/ff_hot_passives_high-stability
signoff sim benches/crossings.toml noise --corner fast_hot_passives_high --samples 0 -j 1 --out build/crossings/ff_hot_passives_high-noise
signoff sim benches/crossings.toml startup --corner fast_hot_passives_high --samples 0 -j 1 --out build/crossings/ff_hot_passives_high-startup
```

### tt_cold

tt, 1.8 V, -40 C, passives typical, 15.4 core-minutes.

| row | limit | value | unit | verdict |
|---|---|---|---|---|
| full scale | at least 0.54, at most 0.66 at tt only | 0.8655 | V | reported |
| quadrant error | at most 3 | 0.2005 | % of full scale | met |
| supply current | at most 40 at tt only | 28.16 | uA | reported |
| OTA gain -vout/vsum with equalization running, fitted to the period averages of the function bench, over its gain at the frozen +10/+10 mV operating point. The refresh capacitors load each output with R_L = 1/(400 kHz C_r) beside the OTA's output resistance R_o, so the ratio is R_L/(R_L + R_o), and R_L of at least ten times R_o gives at least 10/11 | at least 0.909 | 0.9535 | of the frozen gain | met |
| largest step of the differential output at a p2 edge at +10/+10 mV. The kick grows with C_r (9.6% of full scale at 1 pF), and R_L = 1/(400 kHz C_r) of ten times R_o, which is highest at slow_cold (10.5 Mohm), allows C_r of 24 fF and so 0.21% | at most 0.21 | 0.141 | % of full scale | met |
| the same step at the summing nodes, which see the output's kick through C_f: 5.3% of full scale at C_r of 1 pF, so 0.12% at the 24 fF that loading of ten times R_o allows | at most 0.12 | 0.09115 | % of full scale | met |
| R_f, the bench's copy |  | 12.69 | Mohm | reported |
| nonlinearity at 10 mV | at most 3 | 0.1925 | % of full scale | met |
| nonlinearity at 10.87 mV (headroom_cold) | at most 3 | 0.2276 | % of full scale | met |
| on-resistance, x matrix | at most 5 | 0.7203 | kohm | met |
| on-resistance, y matrix | at most 5 | 0.6059 | kohm | met |
| on-resistance, output matrix | at most 100 | 10.46 | kohm | met |
| on-resistance, CMFB switches | at most 100 | 19.21 | kohm | met |
| OTA phase margin | at least 55 | 84.55 | degrees | met |
| input common-mode loop margin | at least 45 | 56.96 | degrees | met |
| x input level vxcm |  | 0.7269 | V | reported |
| y input level vycm |  | 1.007 | V | reported |
| output noise, frozen phase 0 | at most 0.2 | 0.113 | % of full scale rms | met |
| output noise, equalized estimate |  | 0.02055 | % of full scale rms | reported |
| CMFB overshoot after a common-mode step | at most 25 | 4.786 | % of the step | met |
| common-mode error after start-up and a stopped clock | at least -20, at most 20 | -6.759 | mV | met |
| the cmfb_stability row with margin: output common mode after a common-mode current step, SC CMFB clocked | at most 20 | 4.786 | % of the step | met |
| common-mode excursion of the step |  | 14.15 | mV | reported |
| common-mode refresh ripple, peak to peak |  |  | mV | reported |

```
signoff sim signoff/detector.toml function --corner tt --at temp=-40 --samples 0 -j 1 --out build/crossings/tt_cold-function
signoff sim signoff/detector.toml linearity --corner tt --at temp=-40 --samples 0 -j 1 --out build/crossings/tt_cold-linearity
signoff sim signoff/detector.toml switches --corner tt --at temp=-40 --samples 0 -j 1 --out build/crossings/tt_cold-switches
signoff sim signoff/detector.toml stability --corner tt --at temp=-40 --samples 0 -j 1 --out build/crossings/tt_cold-stability
signoff sim signoff/detector.toml noise --corner tt --at temp=-40 --samples 0 -j 1 --out build/crossings/tt_cold-noise
signoff sim signoff/detector.toml startup --corner tt --at temp=-40 --samples 0 -j 1 --out build/crossings/tt_cold-startup
```

### tt_hot

tt, 1.8 V, 85 C, passives typical, 16.5 core-minutes.

| row | limit | value | unit | verdict |
|---|---|---|---|---|
| full scale | at least 0.54, at most 0.66 at tt only | 0.437 | V | reported |
| quadrant error | at most 3 | 0.2512 | % of full scale | met |
| supply current | at most 40 at tt only | 28.95 | uA | reported |
| OTA gain -vout/vsum with equalization running, fitted to the period averages of the function bench, over its gain at the frozen +10/+10 mV operating point. The refresh capacitors load each output with R_L = 1/(400 kHz C_r) beside the OTA's output resistance R_o, so the ratio is R_L/(R_L + R_o), and R_L of at least ten times R_o gives at least 10/11 | at least 0.909 | 0.9449 | of the frozen gain | met |
| largest step of the differential output at a p2 edge at +10/+10 mV. The kick grows with C_r (9.6% of full scale at 1 pF), and R_L = 1/(400 kHz C_r) of ten times R_o, which is highest at slow_cold (10.5 Mohm), allows C_r of 24 fF and so 0.21% | at most 0.21 | 0.1467 | % of full scale | met |
| the same step at the summing nodes, which see the output's kick through C_f: 5.3% of full scale at C_r of 1 pF, so 0.12% at the 24 fF that loading of ten times R_o allows | at most 0.12 | 0.09484 | % of full scale | met |
| R_f, the bench's copy |  | 12.69 | Mohm | reported |
| nonlinearity at 10 mV | at most 3 | 0.09282 | % of full scale | met |
| nonlinearity at 10.87 mV (headroom_cold) | at most 3 at slow_cold only | 0.1097 | % of full scale | reported |
| on-resistance, x matrix | at most 5 | 0.9508 | kohm | met |
| on-resistance, y matrix | at most 5 | 0.615 | kohm | met |
| on-resistance, output matrix | at most 100 | 11.98 | kohm | met |
| on-resistance, CMFB switches | at most 100 | 18.92 | kohm | met |
| OTA phase margin | at least 55 | 84.6 | degrees | met |
| input common-mode loop margin | at least 45 | 55.65 | degrees | met |
| x input level vxcm |  | 0.6092 | V | reported |
| y input level vycm |  | 0.9156 | V | reported |
| output noise, frozen phase 0 | at most 0.2 | 0.1882 | % of full scale rms | met |
| output noise, equalized estimate |  | 0.04429 | % of full scale rms | reported |
| CMFB overshoot after a common-mode step | at most 25 | 3.738 | % of the step | met |
| common-mode error after start-up and a stopped clock | at least -20, at most 20 | -5.993 | mV | met |
| the cmfb_stability row with margin: output common mode after a common-mode current step, SC CMFB clocked | at most 20 | 3.738 | % of the step | met |
| common-mode excursion of the step |  | 18.05 | mV | reported |
| common-mode refresh ripple, peak to peak |  |  | mV | reported |

```
signoff sim signoff/detector.toml function --corner tt --at temp=85 --samples 0 -j 1 --out build/crossings/tt_hot-function
signoff sim signoff/detector.toml linearity --corner tt --at temp=85 --samples 0 -j 1 --out build/crossings/tt_hot-linearity
signoff sim signoff/detector.toml switches --corner tt --at temp=85 --samples 0 -j 1 --out build/crossings/tt_hot-switches
signoff sim signoff/detector.toml stability --corner tt --at temp=85 --samples 0 -j 1 --out build/crossings/tt_hot-stability
signoff sim signoff/detector.toml noise --corner tt --at temp=85 --samples 0 -j 1 --out build/crossings/tt_hot-noise
signoff sim signoff/detector.toml startup --corner tt --at temp=85 --samples 0 -j 1 --out build/crossings/tt_hot-startup
```
<!-- end of results -->

## Findings

The results above are from `make crossings` (run as `make -j8 crossing-runs`, then `python3 scripts/crossings.py build/crossings --doc doc/crossings.md`) on commit 135b918, with the OTA chopped by three exchange matrices on so, the load cascodes, the CMFB with 10 fF refresh capacitors and a divider of two thirds, and the extracted core. Every row that the specification holds at every corner is met at all seven crossings. Full scale and supply current are reported only. An earlier set on commit 0b97d9f, before the OTA was chopped and before the configurations gained `noopiter`, met the same rows.

### Common-mode step

The first set of runs, on the circuit before the CMFB repair (1 pF refresh capacitors), missed cmfb_stability at ss_cold_passives_low with 26.65% against 25%, and came within 1.5% of the limit at the other cold crossings. With the repaired CMFB the figure was 3.0 to 4.1% at every crossing on commit 0b97d9f, and it is 3.7 to 6.5% with the chopped OTA (results above). The step bench takes the overshoot as the largest swing past the final value over the largest departure from it, as the design notes explain. The `cmstep` bench of `benches/crossings.toml` applies the startup bench's 200 nA step 200 us after the operating point instead of after the 1 ms supply ramp, in 1.5 core-minutes against 12, and was used to compare CMFB variants:

```
signoff sim benches/crossings.toml cmstep --corner slow_cold_passives_low --samples 0 -j 1 --out build/diagnosis/cmstep-passives_low
```

### Noise at 85 C

The frozen-phase noise follows temperature rather than process, supply or passives. Every hot crossing gives 0.187 to 0.188% against 0.2%, as fast_hot does, and every cold crossing 0.113%. Nearly all of it is the core's 1/f noise, measured against a full scale that shrinks as the devices warm. No crossing is worse than fast_hot, so the fast_hot row covers it.

### Input levels

The switches bench sets its own input levels and sweeps vxcm over 0.55 to 0.8 V and vycm over 0.8 to 1.25 V, so the stability bench prints both levels from the bias block's operating point. In the first set of runs vxcm lay between 0.566 V (ff_hot_1v71) and 0.770 V (ss_cold_1v89), and vycm between 0.830 V and 1.092 V, inside the swept ranges with 16 mV (x) and 30 mV (y) to spare at the bottom at ff_hot_1v71. The bias block's input-level replicas were not changed since.

### A false operating point

In the set of runs before the CMFB's divider was changed, the linearity bench at tt_cold printed an overflow in the CMFB's DC-path resistor during one operating point, and signoff voided the run although gmin stepping then converged to the right solution. The same overflow later voided two runs of a CI run, which is why every operating point now starts with gmin stepping.

# Channel model

The model (model/channel.py) gives the channel's differential output from its two inputs as the Gilbert cell's tanh product through the averager's transimpedance, with the offset and noise that the channel adds. Its parameters are taken from block simulations at the corner, never typed in, and the model bench (benches/model_bench.py, bench `model` in signoff/detector.toml) compares it with the transistors on the linearity sweep at every corner. Physical constants and the corner's temperature are the only other inputs.

## Equations

The core's differential current is

I = I_T tanh(v_x / 2 n_x U_T) tanh(v_y / 2 n_y U_T), with U_T = kT/q,

where I_T is the tail current and n_x and n_y are the slope factors of the X pair and the Y quad. The averager turns a current into an output through R_f around an OTA of gain A, so its transimpedance is Z = R_f A / (1 + A). An offset V at the summing nodes reaches the output through 1 + R_f / R_out, where R_out is the resistance that the core puts between the summing nodes.

Every resistance between the summing nodes is taken as V_sum / I_diff, with V_sum = v(sum_p) - v(sum_n) and I_diff the difference of the currents that the two nodes deliver, because the output is then exactly V_sum + R_f I_diff.

| output | equation |
|---|---|
| phase 0 frozen | Z_0 (I + I_0) + V_os (1 + R_f / R_0) |
| equalized | Z_e g I + V_os (1 + R_f / R_e) |
| full scale | the equalized output at +10/+10 mV less that at zero input |
| offset | V_r (1 + R_f / R_g + R_f / R_e) + R_f I_inj |
| offset, one sigma | the square root of (G sigma_r)^2 + (R_f sigma_i)^2 + 2 rho G sigma_r R_f sigma_i, with G = 1 + R_f / R_g + R_f / R_e |
| noise, 1 to 100 Hz | the square root of Z_0^2 times the integral of S_i(1 Hz) f^-alpha, plus 2 (4kT R_f) 99 Hz |

Z_0 = R_f A_0 / (1 + A_0) uses the OTA's gain in phase 0. Z_e = R_f / (1 + (1 + R_f / R_g) / A_e) uses its gain with the refresh capacitors and choppers clocked, and the gate chopper's R_g, which loads the OTA's input as a resistance between the summing nodes. The thermal noise of both R_f is added by the model because the kit's poly resistors make no noise in ngspice.

## Offset of the chopped OTA

The OTA is chopped by three exchange matrices on the averager's port chop, so its own offset at the summing nodes is the remainder V_r that the choppers leave, the average of V_sum over whole periods. The gate matrix swaps the input pair's gate capacitance C_g between the summing nodes 400,000 times a second, on so, and injects charge at every swap. It therefore draws a DC current I_gate = V_r / R_g + I_inj from the summing nodes, which flows through R_f but not into the core. The swapped capacitance puts 1/(2 C_g f_swap) between the nodes, and R_g, referred to the differential current like R_e, is half of it (9.2 to 9.8 Mohm with the input pair of 25 um² a device). The core adds its own R_e, so the channel's offset is V_r (1 + R_f / R_g + R_f / R_e) + R_f I_inj.

The clocked averager deck (model_chopped.sp) has no core and draws no test current, so its output settles to V_sum + R_f I_gate. The model takes V_sum and I_gate of each of the 30 mismatch draws and splits the gate current into V_r / R_g and the rest, I_inj, with R_g from the loaded averager. sigma_r, sigma_i and their correlation rho then give the sample sigma of V_r (1 + R_f / R_e) + R_f I_gate over the draws exactly, at the simulated R_f and at any other, which the records need. rho is -0.01 to 0.14 at the three corners, and is kept so that the offset does not rest on the two terms being independent.

## Parameters

Each parameter is printed by the bench under the name below. The core is the extracted one, and the bias, averager, CMFB and input matrices are schematics, as in every detector bench.

| parameter | printed as | block simulation | deck |
|---|---|---|---|
| I_T | tail_current_ua | core supply current at zero input, phase 0 | model_core.sp |
| n_x, n_y | slope_factor_x, slope_factor_y | least-squares fit of the tanh product to the core's current over a grid of -10, -5, 0, 5 and 10 mV on each input | model_core.sp |
| I_0 | core_offset_pa | core current at zero input | model_core.sp |
| R_0 | frozen_resistance_mohm | core current with the summing nodes 10 mV apart | model_core.sp |
| g | equalized_factor | core with the exchange clocked by the sequencer, four periods at +10/+10 mV, over its phase-0 operating point at the start of the same transient | model_equalized.sp |
| R_e | equalized_resistance_mohm | the same, four periods with the summing nodes 10 mV apart | model_equalized.sp |
| R_f, A_0, V_os | rf_mohm, ota_frozen_gain, ota_offset_uv | averager with its CMFB and the bias in phase 0, under plus and minus the core's full-scale current | model_averager.sp |
| A_e | ota_effective_gain | the same with the sequencer running, -(V_sum + R_f (I_test + I_gate)) / V_sum over four periods at the full-scale current, less the phase-0 offsets | model_loaded.sp |
| R_g | gate_resistance_mohm | V_sum / I_gate of the same four periods | model_loaded.sp |
| sigma_r, sigma_i, rho | remainder_sigma_uv, injection_sigma_pa, injection_correlation | V_sum and I_gate - V_sum / R_g over 30 mismatch draws of the clocked averager at zero test current | model_chopped.sp |
| S_i(1 Hz), alpha | noise_current_fa, noise_exponent | .noise of the channel in phase 0 at zero input, 1 to 100 Hz, fitted as a power law in log-log and divided by Z_0 | model_noise.sp |

The bench also prints the remainder's gain G as remainder_gain and the model's 3-sigma offset in percent of its equalized full scale as offset_3sigma_pct.

The mismatch draws are 30 ngspice runs of model_chopped.sp, with seeds 1 to 30. Each puts `.option seed=N` ahead of the models, since ngspice keeps the first seed that it reads, and `.param MC_MM_SWITCH=1` after them, so that the kit draws every device of the bias, averager and CMFB afresh. Every draw starts from its phase-0 operating point, lets the choppers run for one period from 2.8125 us, and averages V_sum and I_gate over the next whole period (12.8125 to 22.8125 us). In a run of the same circuit with seed 1 at tt carried on to 102.9 us, the averages of the eight periods after the measured one stayed within 0.9% (V_sum) and 0.4% (I_gate) of it. A draw whose vcm starts more than 0.1 V from mid-supply, or whose transient stops, is run again with `.option gminsteps=0` (seed 22 at fast_hot did so). Five draws as instances of one deck took 84 s of processor time at tt against about 10 s for a run of one, so every draw is a run of its own. The last three observations were made with the earlier input pair of 400 um² a device.

## Soundness

The core's decks hold the summing nodes at vcm with sources, as the OTA holds them to within V_out / A (about 1 mV), and the core's resistance of 230 Mohm or more in phase 0 makes that difference negligible. The averager's input common-mode loop is absent there, so a testbench servo integrates the common-mode current onto loadbias, with its crossover near 10 kHz, well below the exchange. The channel's loop does the same at DC.

The X pair and Y quad run near inversion coefficient 0.1 to 0.3, where gm/I_D of a device no longer gives the slope that the product shows, because a pair's transconductance there grows more slowly than its tail current. n_x and n_y are therefore effective slope factors fitted to the core's own current, with I_T taken from the supply current so that the fit holds only the two slopes. The largest misfit on the grid is printed as tanh_misfit_pct (0.007 to 0.024% of the full-scale current at the three corners). The curvature that parts n_x from n_y is small at 10 mV, so the two are less certain than their product, which sets the gain.

R_f and A_0 are taken at the core's full-scale current, where they act. The voltage coefficient of xhigh_po moves R_f by under 0.1% over the output range. The effective gain is taken at a constant current. Once the choppers run, the gate chopper's current moves the loaded averager's output at tt by about 1 mV with the time constant R_f C_f (80 us) from its phase-0 operating point, so the output is taken as the level that each period's V_sum and I_gate settle it to, which stays within 0.1% over the four periods. V_sum and I_gate themselves settle within the first period.

The offset is the chopped OTA's alone, because the OTA is the one block that the exchange does not equalize. The equalized core's own residual (charge injection, second-order terms) is left out, so the model's offset reads low by that part. R_e, 16 to 17 Mohm, is set by the charge of the core's output nodes that the output matrix moves at every toggle. The static offset of one chopper state (V_os, from model_averager.sp) enters only the frozen output, where it cancels from full scale, and is zero without mismatch. The transimpedance leaves out R_f / R_e against A_e, which lowers the equalized full scale by about 0.15%.

The noise of the whole frozen channel is referred to the summing nodes as a current, since the Y quad and loads make about 99% of it. The OTA's voltage noise, which reaches the output without R_f, is then scaled with R_f as well, which matters only where R_f is changed, as in the records. The power law matches the integral of ngspice's density to 0.1% at the three corners.

## Results

The model bench of the sign-off run of signoff/detector.toml on commit 0d2ac29 (`signoff run` in a work tree, not a fresh clone). Full scale, offset and noise are the model's, and offset and noise are in percent of the model's equalized full scale. The transistors' full scale is the linearity bench's, with ngspice's R_f.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| model error on the linearity sweep (at most 2% of full scale) | 0.013% | 0.021% | 0.011% |
| full scale, equalized (0.54 to 0.66 V at tt) | 0.594 V | 1.007 V | 0.360 V |
| full scale, frozen: model / transistors | 0.6656 / 0.6656 V | 1.1193 / 1.1194 V | 0.4096 / 0.4096 V |
| offset, 3 sigma | 0.110% | 0.049% | 0.170% |
| noise, 1 to 100 Hz, phase 0 | 0.143% | 0.106% | 0.185% |
| I_T | 3.790 uA | 3.764 uA | 3.836 uA |
| n_x / n_y | 1.605 / 1.662 | 1.666 / 1.795 | 1.614 / 1.626 |
| equalized factor g | 0.8952 | 0.9019 | 0.8819 |
| R_f | 12.68 Mohm | 14.58 Mohm | 10.78 Mohm |
| OTA gain, frozen / effective | 487 / 459 | 634 / 591 | 354 / 333 |
| R_0 / R_e | 298 / 16.8 Mohm | 220 / 16.0 Mohm | 286 / 16.6 Mohm |
| R_g | 9.58 Mohm | 9.19 Mohm | 9.85 Mohm |
| remainder gain G | 3.08 | 3.50 | 2.74 |
| sigma_r | 26.2 uV | 19.5 uV | 49.6 uV |
| sigma_i, rho | 15.0 pA, 0.17 | 8.9 pA, 0.29 | 13.6 pA, 0.04 |
| noise current at 1 Hz, exponent | 25.8 pA/sqrt(Hz), 0.844 | 28.5 pA/sqrt(Hz), 0.849 | 23.8 pA/sqrt(Hz), 0.839 |

A straight-line fit of I_gate against V_sum over the 30 draws of the same run gives 4.9, 4.2 and 8.9 Mohm at tt, slow_cold and fast_hot, below R_g of the loaded averager, because each draw's injected current moves I_gate as well as its remainder does. The model's split into V_r / R_g and I_inj holds for either. R_g also loads the OTA's input, which lowers the equalized full scale by under 0.2% at every corner.

The 30 clocked draws took 7 to 8 s of processor time each in `signoff sim` runs of the bench, which took 288 to 317 s a corner with the chopper on sx, against under 1 s for each static draw of the averager deck that the offset term used before the OTA was chopped, when the bench took 91, 93 and 87 s at the three corners (commit 7056a73). The bench exits non-zero when a simulation fails, when a block result is missing, garbled or off its common mode by more than 20 mV, or when a fit does not converge.

## Full-scale row and its fault

The project row model_full_scale holds the model's equalized full scale to the specification's window of 0.54 to 0.66 V at tt. The planted fault tests/faults/three_tail_units.patch builds the tail mirror of three units, in the netlist and in the layout's unit table. With it the model bench at tt gives I_T of 2.85 uA and a full scale of 0.457 V, so the row fails, while the model still follows the transistors to 0.012%.

## Records

`make records` runs the model bench with the output stage's swing added (benches/records.toml) at five temperatures from -40 to 85 C at each process corner with its supply and passives, and writes doc/model_records.md with its CSV files. It gives full scale and the onset of clipping with R_f at its silicon value, offset and noise in percent of that full scale, the model's error against the transistors at each temperature, and the transfer surface over a grid of both inputs.

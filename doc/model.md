# Channel model

The model (model/channel.py) gives the channel's differential output from its two inputs as the Gilbert cell's tanh product through the averager's transimpedance, with the offset and noise that the channel adds. Its parameters are taken from block simulations at the corner, never typed in, and the model bench (benches/model_bench.py, bench `model` in signoff/detector.toml) compares it with the transistors on the linearity sweep at every corner. Physical constants and the corner's temperature are the only other inputs.

## Equations

The core's differential current is

I = I_T tanh(v_x / 2 n_x U_T) tanh(v_y / 2 n_y U_T), with U_T = kT/q,

where I_T is the tail current and n_x and n_y are the slope factors of the X pair and the Y quad. The averager turns a current into an output through R_f around an OTA of gain A, so its transimpedance is Z = R_f A / (1 + A). The OTA's own offset reaches the output through 1 + R_f / R_out, where R_out is the resistance that the core puts between the summing nodes.

| output | equation |
|---|---|
| phase 0 frozen | Z_0 (I + I_0) + V_os (1 + R_f / R_0) |
| equalized | Z_e g I + V_os (1 + R_f / R_e) |
| full scale | the equalized output at +10/+10 mV less that at zero input |
| offset, one sigma | sigma_os (1 + R_f / R_e) |
| noise, 1 to 100 Hz | the square root of Z_0^2 times the integral of S_i(1 Hz) f^-alpha, plus 2 (4kT R_f) 99 Hz |

Z_0 uses the OTA's gain in phase 0 and Z_e its gain with the refresh capacitors clocked. The thermal noise of both R_f is added by the model because the kit's poly resistors make no noise in ngspice.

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
| A_e | ota_effective_gain | the same with p1 and p2 from the sequencer, four settled periods at the full-scale current | model_loaded.sp |
| sigma_os | ota_offset_sigma_uv | V_os over 30 mismatch draws | model_averager.sp |
| S_i(1 Hz), alpha | noise_current_fa, noise_exponent | .noise of the channel in phase 0 at zero input, 1 to 100 Hz, fitted as a power law in log-log and divided by Z_0 | model_noise.sp |

The mismatch draws are 30 ngspice runs of the averager deck, with seeds 1 to 30. Each puts `.option seed=N` ahead of the models, since ngspice keeps the first seed that it reads, and `.param MC_MM_SWITCH=1` after them, so that the kit draws every device of the bias, averager and CMFB afresh.

## Soundness

The core's decks hold the summing nodes at vcm with sources, as the OTA holds them to within V_out / A (about 1 mV), and the core's resistance of 230 Mohm or more in phase 0 makes that difference negligible. The averager's input common-mode loop is absent there, so a testbench servo integrates the common-mode current onto loadbias, with its crossover near 10 kHz, well below the exchange. The channel's loop does the same at DC.

The X pair and Y quad run near inversion coefficient 0.1 to 0.3, where gm/I_D of a device no longer gives the slope that the product shows, because a pair's transconductance there grows more slowly than its tail current. n_x and n_y are therefore effective slope factors fitted to the core's own current, with I_T taken from the supply current so that the fit holds only the two slopes. The largest misfit on the grid is printed as tanh_misfit_pct (0.007 to 0.024% of the full-scale current at the three corners). The curvature that parts n_x from n_y is small at 10 mV, so the two are less certain than their product, which sets the gain.

R_f and A_0 are taken at the core's full-scale current, where they act. The voltage coefficient of xhigh_po moves R_f by under 0.1% over the output range. The effective gain is taken at a constant current from settled periods, since a fit through a moving output read it 2% high.

The offset is the OTA's alone, because the OTA is the one block that the exchange does not equalize. The equalized core's own residual (charge injection, second-order terms) is left out, so the model's offset reads low by that part. R_e, 16 to 17 Mohm, is set by the charge of the core's output nodes that the output matrix moves at every toggle, and raises the OTA's offset 1.6 to 1.9 times at the output.

The noise of the whole frozen channel is referred to the summing nodes as a current, since the Y quad and loads make about 99% of it. The OTA's voltage noise, which reaches the output without R_f, is then scaled with R_f as well, which matters only where R_f is changed, as in the records. The power law matches the integral of ngspice's density to 0.1% at the three corners.

## Results

`signoff sim signoff/detector.toml model --corner C -j 1 --samples 0` on commit 7056a73. Full scale, offset and noise are the model's. The transistors' full scale is the linearity bench's, with ngspice's R_f.

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| model error on the linearity sweep (at most 2% of full scale) | 0.014% | 0.024% | 0.010% |
| full scale, equalized (0.54 to 0.66 V at tt) | 0.598 V | 1.004 V | 0.366 V |
| full scale, frozen: model / transistors | 0.6464 / 0.6465 V | 1.0796 / 1.0797 V | 0.4000 / 0.4000 V |
| offset, 3 sigma | 0.39% | 0.25% | 0.61% |
| noise, 1 to 100 Hz, phase 0 | 0.149% | 0.113% | 0.189% |
| I_T | 3.790 uA | 3.764 uA | 3.835 uA |
| n_x / n_y | 1.601 / 1.717 | 1.666 / 1.863 | 1.608 / 1.671 |
| equalized factor g | 0.9247 | 0.9296 | 0.9155 |
| R_f | 12.68 Mohm | 14.58 Mohm | 10.78 Mohm |
| OTA gain, frozen / effective | 539 / 523 | 742 / 710 | 355 / 348 |
| R_0 / R_e | 317 / 17.2 Mohm | 232 / 16.4 Mohm | 315 / 17.2 Mohm |
| sigma of the OTA's offset | 445 uV | 444 uV | 459 uV |
| noise current at 1 Hz, exponent | 29.2 pA/sqrt(Hz), 0.842 | 32.5 pA/sqrt(Hz), 0.847 | 26.9 pA/sqrt(Hz), 0.839 |
| processor time of the bench | 91 s | 93 s | 87 s |

At tt the two transients (loaded averager and equalized core) take 16 and 19 s, the 30 mismatch draws 25 s and the linearity deck 23 s. The bench exits non-zero when a simulation fails, when a block result is missing, garbled or off its common mode by more than 20 mV, or when a fit does not converge.

## Full-scale row and its fault

The project row model_full_scale holds the model's equalized full scale to the specification's window of 0.54 to 0.66 V at tt. The planted fault tests/faults/three_tail_units.patch builds the tail mirror of three units, in the netlist and in the layout's unit table. With it the model bench at tt gives I_T of 2.85 uA and a full scale of 0.457 V, so the row fails, while the model still follows the transistors to 0.012%.

## Records

`make records` runs the model bench with the output stage's swing added (benches/records.toml) at five temperatures from -40 to 85 C at each process corner with its supply and passives, and writes doc/model_records.md with its CSV files. It gives full scale and the onset of clipping with R_f at its silicon value, offset and noise in percent of that full scale, the model's error against the transistors at each temperature, and the transfer surface over a grid of both inputs.

# Sequencer

The sequencer (rtl/sequencer.sv) counts the 1.6 MHz clock in periods of 16 clocks (10 us) and drives the exchange selects and the CMFB phases. Each equalization phase lasts 4 clocks. The exchange selects change on rising clock edges and p1 and p2 on falling edges, so every p1 or p2 edge lies half a clock from the nearest exchange edge.

| port | direction | function |
|---|---|---|
| clk | in | 1.6 MHz |
| rst_n | in | asynchronous reset, released through a two-stage synchronizer |
| pd | in | power-down, active high, a second reset through the same synchronizer |
| test_en | in | freezes sx, sy and so in the phase given by test_phase |
| test_phase[1:0] | in | frozen phase |
| sx, sy | out | input matrix selects, 100 kHz in quadrature |
| so | out | output matrix select, the complement of sx xor sy |
| p1, p2 | out | CMFB phases, one pulse of one clock each in every equalization phase |

| phase | sx | sy | so |
|---|---|---|---|
| 0 | 1 | 1 | 1 |
| 1 | 1 | 0 | 0 |
| 2 | 0 | 0 | 1 |
| 3 | 0 | 1 | 0 |

A level of 1 is the + sign of the phase table in the architecture. p1 is high from half a clock to one and a half clocks into each phase, and p2 from two and a half to three and a half clocks.

## Reset, power-down and test mode

While rst_n is low the outputs hold phase 0 with p1 and p2 low. The sequencer leaves reset at the second rising clock edge after rst_n rises, and phase 0 starts at that edge (2.8125 us in the channel benches, which release rst_n at 2 us). test_en is sampled on every rising edge. While it is high, sx, sy and so take the levels of test_phase, and the count, p1 and p2 run on. The first clock after reset holds phase 0 whatever test_en says.

pd is a second reset. It is combined with rst_n in front of the synchronizer, so it is asserted asynchronously and acts with the clock stopped, and it is released through the same two flops. While pd is high the outputs hold phase 0 with p1 and p2 low, whatever test_en says and whether the clock runs or not. When pd falls, the sequencer starts exactly as after a reset.

Note that with rst_n low or pd high from time zero, as d_cosim gives them, the registers are unknown until the first rising clock edge. The channel benches' glue gives the reset levels until then and while either is asserted (benches/sequencer.inc).

## Clock gate

Every flop but the synchronizer's two runs on a gated clock, so that in reset and power-down only the synchronizer and the gate itself see clk. The gate is a latch, transparent while clk is low, that holds the enable, followed by an AND with clk. It is written as plain SystemVerilog, and synthesis maps it to sky130_fd_sc_hd__dlxtn_1 and sky130_fd_sc_hd__and2_1.

The enable is the first synchronizer stage, which rises one clock before the registers leave reset. The gated clock therefore carries the rising edge that releases the registers and the falling edge after it, which starts the first p1 pulse, and every output keeps the timing it had with an ungated clock. The exchange flops switch on the gated clock's rising edge and p1 and p2 on its falling edge, half a clock apart as before. The latch gives the first stage half a clock to settle before the gate uses it.

| register | flops | clock |
|---|---|---|
| reset_sync | 2 | clk |
| count | 4 | gated, rising edge |
| sx, sy, so | 3 | gated, rising edge |
| p1, p2 | 2 | gated, falling edge |

## Testbenches

`make sequencer` runs both testbenches in Icarus through rtl/tb/sequencer.py, and the `sequencer` bench of signoff/detector.toml runs the same script, which prints `failures`, `power_down_clock_edges` and `unknown_outputs`. The script fails when a compilation or simulation fails, when vvp reports an error, or when a testbench ends without printing its count.

| testbench | checks | figure |
|---|---|---|
| rtl/tb/sequencer_tb.sv | every output against a reference model on every clock edge and on every edge of pd, the gated clock, and the independent checks below | failures |
| rtl/tb/sequencer_tb.sv | rising edges of the gated clock (dut.clock_gated) while pd is high | power_down_clock_edges |
| rtl/tb/sequencer_reset_tb.sv | every output is known from the first rising edge with rst_n low or pd high, through reset and power-down with the clock running or stopped, after their release and in and out of test mode | unknown_outputs |

The reference model treats pd as a reset, counts cycles from the release of reset or power-down and takes the exchange levels from the phase table. It also gives the gated clock: one rising edge at every rising edge of clk from the edge that releases the registers until the next reset or power-down, and none otherwise. The testbench counts the gated clock's rising edges between two rising edges of clk, so an edge while the clock is stopped or a glitch between edges is counted too. An edge while pd is high counts both as a failure and in `power_down_clock_edges`. Besides the comparison, the self-checking testbench checks the following on the outputs alone:

- p1 and p2 are never high together, and each of their edges lies at least a quarter clock from every sx, sy and so edge.
- p1 and p2 each pulse once in every equalization phase, and every 4 clocks in test mode too.
- The period is exactly 16 clocks, each phase lasts 4 clocks, sx and sy edges alternate 4 clocks apart, and the phases follow the table in order with so the complement of sx xor sy.
- In test mode, sx, sy and so equal the levels that the frozen-phase decks use for that test_phase.

The frozen levels are read from benches/testmode_frozen.sp and the files it includes (benches/frozen.inc holds the phase 0 sources, and the deck's alter lines set phases 1 to 3 before each operating point), and are passed to the testbench as `+frozenK=SXSYSO`. A change to either deck or to the RTL that breaks the match is counted as a failure, and a deck whose levels cannot be read stops the bench.

The stimulus enters and leaves test mode in every test_phase from every clock of the period, changes test_phase while test mode is held, and resets the sequencer in the middle of a period, over one to three clocks, between two clock edges and in test mode. It then powers the sequencer down with the clock running from every clock of the period, in each test phase with release into test mode and into normal operation, with test_en changing while pd is high, with the clock stopped low and high at assertion and release, with the clock stopped at only one of the two, over a reset, and for a pulse between two clock edges. The clock is stopped by holding its level, and it restarts on its own grid. A coverage target that is not reached counts as a failure. The power-down targets are at least 16 power-downs with the clock running, 2 entered and 2 left with it stopped, 16 releases into normal operation, one power-down in and one release into each test phase, and 100 clock edges in power-down.

The reset test holds a third instance with rst_n high and pd high from time zero, as a deck that starts in power-down gives it, and releases it eight clocks after the other two leave reset.

tests/faults/so_without_inversion.patch drops the inversion of so. With it applied to a copy, the bench counts 14,369 failures and the fault check of signoff catches it on the sequencer_bench row.

## Test mode in the channel

The testmode_clocked bench (benches/testmode_clocked.sp) runs the channel at +10/+10 mV for 22.8 us with test_en high and test_phase 0, with the sequencer in d_cosim. benches/clocked.inc takes the parameters test_enable and frozen_phase, which are 0 unless a deck sets them after the include. Phase 0 is also the reset state, so no edge of sx, sy or so is allowed in the whole run, while p1 and p2 must give eight whole pulses each. The bench also prints the mean output over the last period against the frozen operating point at time zero (deviation_pct), which no row judges.

## Flow

`make flow` takes the sequencer through the stock OpenROAD flow on sky130hd (benches/flow.py with flow/config.mk and flow/constraint.sdc) and times the routed design at the slow (ss_n40C_1v60) and fast (ff_n40C_1v95) corners with a 5% derate. rst_n and pd have an input delay of 0 against clk, a bound of 10 ns from the port and no hold check, because both are released through the synchronizer.

OpenSTA infers a clock gating check on the AND gate of the clock gate. The latch output must settle before clk rises (setup) and must hold until clk has fallen (hold). The hold check is the tightest hold path at the fast corner.

The stock clock tree synthesis treats the AND gate as a sink of clk. It builds one tree on clk to the synchronizer, the latch and the gate and another on the gated clock, and balances the two with delay buffers. The tree on clk toggles through power-down, and its eight clkbuf_8 put the logic at 903 nA at the fast corner. flow/config.mk therefore gives the clock tree synthesis the gated clock alone, built from clkbuf_1, and clk reaches its four loads from the port.

The power-down figure is the supply current of the routed netlist with pd high and the clock running. flow/power_down_tb.sv simulates 6_final.v in Icarus with the kit's cell models, first in normal operation and then with pd high, rst_n high, test_en and test_phase low and the clock at 1.6 MHz. It dumps 64 whole clock periods in power-down, in which the outputs must hold phase 0. flow/power.tcl reads that dump as the activity of every pin, with the routed parasitics and the fast corner's Liberty, and report_power gives the power. benches/flow.py divides it by the Liberty's nominal supply (1.95 V) and prints `pd_current_na`, with a line that states these assumptions. It fails if any pin is left to the default activity or if the dumped clock period is not the constrained one.

| cell | power at ff_n40C_1v95 (nW) |
|---|---|
| reset_sync, two sky130_fd_sc_hd__dfrtp_1 | 150.8 |
| clock gate latch, sky130_fd_sc_hd__dlxtn_1 | 50.0 |
| clock gate AND, sky130_fd_sc_hd__and2_1 | 1.1 |
| leakage of the rest | 0.5 |
| total | 202.4, or 103.8 nA |

Note that the clk net itself (12.5 fF of pins and wiring) is charged by its driver outside the block and is not in the figure. At 1.95 V and 1.6 MHz it costs a further 39 nA from that driver's supply. The figure alone is at the level of the 100 nA power-down row, because the synchronizer's two flops and the latch stay clocked in power-down.

Figures of `make flow`, which runs on one thread in about 100 s:

| figure | value | row |
|---|---|---|
| route_violations | 0 | at most 0 |
| setup_slack_ns, worst of both corners | 9.6294 | at least 0 |
| hold_slack_ns, worst of both corners | 0.1015 | at least 0 |
| setup_slack_fast_ns, hold_slack_fast_ns | 9.8797, 0.1015 | |
| setup_slack_slow_ns, hold_slack_slow_ns | 9.6294, 0.4443 | |
| pd_current_na | 103.8 | none, quoted in the datasheet |

## Results

Figures from `signoff sim signoff/detector.toml BENCH --corner CORNER --samples 0`. The sequencer bench has no corners, and testmode_clocked simulates the extracted core.

| bench | figure | tt | slow_cold | fast_hot | row |
|---|---|---|---|---|---|
| sequencer | failures | 0 | | | at most 0 |
| sequencer | power_down_clock_edges | 0 | | | none |
| sequencer | unknown_outputs | 0 | | | at most 0 |
| testmode_clocked | exchange_edges | 0 | 0 | 0 | at most 0 |
| testmode_clocked | p1_pulses, p2_pulses | 8, 8 | 8, 8 | 8, 8 | exactly 8 |
| testmode_clocked | deviation_pct (% of the frozen output) | -0.010 | -0.010 | -0.010 | none |

The sequencer bench takes about 1 s of processor time, and testmode_clocked 13 to 17 s a corner.

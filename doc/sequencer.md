# Sequencer

The sequencer (rtl/sequencer.sv) counts the 1.6 MHz clock in periods of 16 clocks (10 us) and drives the exchange selects and the CMFB phases. Each equalization phase lasts 4 clocks. The exchange selects change on rising clock edges and p1 and p2 on falling edges, so every p1 or p2 edge lies half a clock from the nearest exchange edge.

| port | direction | function |
|---|---|---|
| clk | in | 1.6 MHz |
| rst_n | in | asynchronous reset, released through a two-stage synchronizer |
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

## Reset and test mode

While rst_n is low the outputs hold phase 0 with p1 and p2 low. The sequencer leaves reset at the second rising clock edge after rst_n rises, and phase 0 starts at that edge (2.8125 us in the channel benches, which release rst_n at 2 us). test_en is sampled on every rising edge. While it is high, sx, sy and so take the levels of test_phase, and the count, p1 and p2 run on. The first clock after reset holds phase 0 whatever test_en says.

Note that with rst_n low from time zero, as d_cosim gives it, the registers are unknown until the first rising clock edge. The channel benches' glue gives the reset levels until then (benches/sequencer.inc).

## Testbenches

`make sequencer` runs both testbenches in Icarus through rtl/tb/sequencer.py, and the `sequencer` bench of signoff/detector.toml runs the same script, which prints `failures` and `unknown_outputs`. The script fails when a compilation or simulation fails, when vvp reports an error, or when a testbench ends without printing its count.

| testbench | checks | figure |
|---|---|---|
| rtl/tb/sequencer_tb.sv | every output against a reference model on every clock edge, and the independent checks below | failures |
| rtl/tb/sequencer_reset_tb.sv | every output is known from the first rising edge with rst_n low, through reset, after its release and in and out of test mode | unknown_outputs |

The reference model counts cycles from the release of reset and takes the exchange levels from the phase table. Besides the comparison, the self-checking testbench checks the following on the outputs alone:

- p1 and p2 are never high together, and each of their edges lies at least a quarter clock from every sx, sy and so edge.
- p1 and p2 each pulse once in every equalization phase, and every 4 clocks in test mode too.
- The period is exactly 16 clocks, each phase lasts 4 clocks, sx and sy edges alternate 4 clocks apart, and the phases follow the table in order with so the complement of sx xor sy.
- In test mode, sx, sy and so equal the levels that the frozen-phase decks use for that test_phase.

The frozen levels are read from benches/testmode_frozen.sp and the files it includes (benches/frozen.inc holds the phase 0 sources, and the deck's alter lines set phases 1 to 3 before each operating point), and are passed to the testbench as `+frozenK=SXSYSO`. A change to either deck or to the RTL that breaks the match is counted as a failure, and a deck whose levels cannot be read stops the bench.

The stimulus enters and leaves test mode in every test_phase from every clock of the period, changes test_phase while test mode is held, and resets the sequencer in the middle of a period, over one to three clocks, between two clock edges and in test mode. A coverage target that is not reached counts as a failure.

tests/faults/so_without_inversion.patch drops the inversion of so. With it applied to a copy, the bench counts 10,349 failures and the fault check of signoff catches it on the sequencer_bench row.

## Test mode in the channel

The testmode_clocked bench (benches/testmode_clocked.sp) runs the channel at +10/+10 mV for 22.8 us with test_en high and test_phase 0, with the sequencer in d_cosim. benches/clocked.inc takes the parameters test_enable and frozen_phase, which are 0 unless a deck sets them after the include. Phase 0 is also the reset state, so no edge of sx, sy or so is allowed in the whole run, while p1 and p2 must give eight whole pulses each. The bench also prints the mean output over the last period against the frozen operating point at time zero (deviation_pct), which no row judges.

## Results

Figures from `signoff sim signoff/detector.toml BENCH --corner CORNER --samples 0`. The sequencer bench has no corners, and testmode_clocked simulates the extracted core.

| bench | figure | tt | slow_cold | fast_hot | row |
|---|---|---|---|---|---|
| sequencer | failures | 0 | | | at most 0 |
| sequencer | unknown_outputs | 0 | | | at most 0 |
| testmode_clocked | exchange_edges | 0 | 0 | 0 | at most 0 |
| testmode_clocked | p1_pulses, p2_pulses | 8, 8 | 8, 8 | 8, 8 | exactly 8 |
| testmode_clocked | deviation_pct (% of the frozen output) | -0.010 | -0.010 | -0.010 | none |

The sequencer bench takes about 1 s of processor time, and testmode_clocked 13 to 17 s a corner.

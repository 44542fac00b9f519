# sinc2 decimator

sinc2.sv turns the modulator's bit stream y into 19-bit words. It is a second-order CIC filter with a decimation
ratio of 512 and a differential delay of one: two integrators at the 500 kHz modulator clock and two combs at the
word rate. A word is the sum of the last 1023 bits with triangular weights 1, 2, ..., 512, ..., 2, 1, so it equals
512² · mean(y) over its window and reads 262144 for a stream of ones. Every stage is 19 bits wide and wraps
modulo 2^19, which keeps each comb difference exact because no word exceeds 2^18.

A word whose window spans reset or a change of test mode mixes two ratios, so valid marks only words whose whole
window was sampled in one mode after reset.

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | modulator clock, 500 kHz; every register is clocked on its rising edge |
| rst_n | input | 1 | reset, active low; takes effect at once, and the logic leaves it on the second rising edge of clk after rst_n rises |
| y | input | 1 | modulator decision, sampled on every rising edge of clk |
| test | input | 1 | test mode, synchronised by two flip-flops |
| tsel | input | 1 | test pair select, synchronised by two flip-flops |
| dout[18:0] | output | 19 | unsigned word, 512² · mean(y) over its window; changes every 512 cycles and holds in between |
| valid | output | 1 | high for one clock cycle when dout takes a word that is valid; low for at least two whole windows (1024 cycles) after reset and after any change of test or tsel |

## Timing of a word

The logic leaves reset on the second rising edge of clk after rst_n rises. Counting that edge as 0, a word
boundary falls on every 512th edge (512, 1024, ...). On boundary edge n, dout takes the word of the bits sampled
on edges n − 1024 to n − 2, where the bit of edge n − 1 − m has weight m up to m = 512 and 1024 − m above. valid
rises on the same edge when the word is valid and falls on the next one. A consumer samples dout on the rising
edge at which it sees valid high.

A change of test or tsel is seen two edges after the edge that first samples it. A word is marked valid only if
no reset release and no seen change falls on an edge from n − 1024 to n. The first valid word therefore comes on
the third boundary after reset (edge 1536) and 1025 to 1536 cycles after a change is seen. Because the boundary
on which a change is seen is itself blanked, a change that the synchroniser resolves one edge late cannot make a
mixed word valid.

dout changes on blanked boundaries too, so it must be read only with valid.

## Registers

| Register | Bits | Content |
|---|---|---|
| reset_sync | 2 | release of the internal reset |
| test_sync, tsel_sync | 2 each | synchronisers of test and tsel |
| test_seen, tsel_seen | 1 each | synchronised levels of the edge before |
| integ1, integ2 | 19 each | integrators |
| phase | 9 | position in the decimation window |
| integ2_last, comb1_last | 19 each | comb delays, loaded on each boundary |
| dout | 19 | output word |
| since_change | 11 | cycles since reset or the last seen change, held at 1024 |
| valid | 1 | valid strobe |

## Verification

verif/sinc2_tb.sv runs the real-number model of the loop (model/moorc_model.sv, ideal without a parameter file)
into the decimator under Verilator. It keeps its own copy of every bit that the decimator samples and checks each
word that valid marks against the triangular sum of the 1023 bits above, and it checks valid on every cycle
against the rule above, computed from its own record of reset and pin changes. It also fails any valid word whose
window holds bits from both sides of a reset or a change. The stimulus runs the sensor ratio 0.45, changes test in
the middle of a window, changes tsel in the middle of a window, changes tsel on each edge from four before a
boundary to four after, makes a second change while the first is still blanked, pulses test for three cycles, and
resets in the middle of a window with test raised during reset. It prints failures, the count of wrong words and
wrong values of valid.

verif/sinc2_reset_tb.sv runs the decimator with the same model under Icarus. rst_n, test and tsel are unknown at
power-up and the decimator's y stays unknown until reset is first released. From 1 ns after rst_n first falls,
every clock edge and every change of an output is checked, through two resets and two mode changes, and
unknown_outputs counts the samples in which dout or valid holds an x or a z bit.

`python3 -m moorc.logic bench` builds and runs both, and `python3 -m moorc.logic flow` runs flow/flow.sh, the
kit's stock OpenROAD flow on sky130hd with flow/config.mk and flow/constraint.sdc, and then times the routed
design with its extracted parasitics in one OpenSTA session for each library corner (flow/timing.tcl). These are
the benches logic_bench and logic_flow. tests/faults/sinc2_one_window.patch plants a blanking of one window
instead of two, which logic_bench must catch.

## Constraints

The clock is constrained at the modulator's 2 µs period, since nothing faster ever drives it. y is registered in
the clock generator about 18 ns after clk rises, and its input delay is 5 ns (hold) to 100 ns (setup). rst_n, test
and tsel are asynchronous, each enters a two-flop synchroniser, and their paths are bounded to 20 ns with no hold
check. Outputs have half a period of budget. Timing uses ss_100C_1v60 for setup and ff_n40C_1v95 for hold, with a
5% derate early and late and 0.25 ns of clock uncertainty.

## Results

| Figure | Result | Limit | Run |
|---|---|---|---|
| failures | 0 | 0 | logic_bench |
| unknown_outputs | 0 | 0 | logic_bench |
| setup slack, ss_100C_1v60 | 19.385 ns, on the 20 ns bound of the asynchronous inputs (997.4 ns on the outputs) | 0 or more | logic_flow |
| hold slack, ff_n40C_1v95 | 0.166 ns | 0 or more | logic_flow |
| routing DRC and antenna violations | 0 | 0 | logic_flow |

Every figure above comes from one `signoff sim` of logic_bench and logic_flow, with the model of the loop run
ideal (no parameter file). The flow run took 2.5 minutes of one core and the bench 9 seconds. In signoff's faults
check, the bench on the copy with tests/faults/sinc2_one_window.patch printed failures = 28. The synthesised block
has 124 flip-flops and about 6,700 µm² of cells, and the routed core is about 9,300 µm² at 56% utilisation.

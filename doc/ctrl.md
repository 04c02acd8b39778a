# Configuration register (ormex_ctrl)

The configuration register holds the channel's gain, peaking and injector codes. A 7-bit shift register takes `sdi` at each rising edge of `sclk`. A shadow register drives the code outputs and takes the whole word from the shift register at a rising edge of `sclk` while `load` is high, so the codes change only at a load and all bits change on the same edge. The shift register holds its contents while `load` is high. `sdo` is the last stage of the shift register, which lets several channels share one serial line in a daisy chain.

The register is synchronous to `sclk` alone and runs at up to 50 MHz. It is written in SystemVerilog (rtl/ormex_ctrl.sv) and is placed and routed with the PDK's sky130hd standard cells by the stock OpenROAD flow. The reset code `r2..r0` of ormex_reset is not part of the register and stays three static pins.

## Ports

| Pin | Direction | Function |
|---|---|---|
| `sclk` | input | serial clock, rising edge active, 50 MHz at most |
| `sdi` | input | serial data, sampled at the rising edge of `sclk` |
| `load` | input | sampled at the rising edge of `sclk`. When high, the outputs take the shift register's word and the shift register holds |
| `rst_n` | input | asynchronous reset, active low |
| `sdo` | output | last stage of the shift register (bit 6), changes after the rising edge of `sclk` |
| `g[3:0]` | output | gain code, to `g3..g0` of ormex_reset |
| `p[1:0]` | output | peaking code, to `p1 p0` of ormex_shaper_net |
| `inj_en` | output | injector enable, to `inj_en` of ormex_inj |

Every pin is a CMOS level between `vss` and `vdd` (1.62 to 1.98 V).

## Register map

A word has 7 bits and is shifted most significant bit first, so bit 6 is the first bit sent and bit 0 the last.

| Bit | Field | Reset value | Function |
|---|---|---|---|
| 6 | `inj_en` | 0 | injector enable (1 enables the test pulse on `tp`) |
| 5:4 | `p[1:0]` | 1 | peaking code |
| 3:0 | `g[3:0]` | 8 | gain code, each unit adds one Cf step |

The reset values are the channel's nominal codes. The shift register itself resets to zero, so `sdo` is low after reset.

## Write sequence

1. Hold `load` low and send the 7 bits of the word on `sdi`, bit 6 first, one per rising edge of `sclk`. The timing constraints assume that `sdi`, `load` and `rst_n` change on the falling edge.
2. Raise `load` for one rising edge of `sclk`. The outputs take the new word at that edge.
3. Lower `load` before the next rising edge.

A write therefore takes 8 cycles of `sclk` (160 ns at 50 MHz), and a new word may start on the cycle after the load. For example, gain code 10 with peaking code 2 and the injector off is the word 0101010 (0x2A).

`sclk` may stop between writes. Note that a gain write while the channel runs moves a Cf unit, so a measurement must wait the settling delay given in the datasheet after each write.

## Daisy chain

Connect `sdo` of each part to `sdi` of the next and share `sclk`, `load` and `rst_n`. Send 7 N bits for N parts, starting with the word of the part furthest from the source, then give one load edge. Every part then changes its codes on that same edge.

## Special cases

| Case | Behaviour |
|---|---|
| load after fewer than 7 bits | the outputs take the shift register as it stands, with the new bits at the low end and the previous bits above them |
| `load` high for several edges | the same word is loaded again and nothing shifts |
| `load` raised in the middle of a word | the partial word is loaded, and the rest of the word can still be sent and loaded |
| `rst_n` low | the outputs go to the reset values at once without a clock edge, the shift register clears and both ignore `sclk` |

`rst_n` is timed against `sclk` like a data input (recovery and removal). To avoid a marginal release, raise it while `sclk` is stopped or near a falling edge.

## Verification

The testbench (benches/ctrl/ormex_ctrl_tb.sv) chains two parts and checks both against a behavioural reference model that keeps the bits each part has received and decodes the fields on each load. The model follows the pins at every rising edge, so any edge that a sequence did not intend is still modelled. Every output of both parts is compared with the model twice per `sclk` cycle, once before the falling edge and 2 ns after the rising edge, and also 3 ns after each reset is asserted and 1 ns after it is released. A sample with any output at X or Z counts as an unknown output, and a sample where any output differs from the model counts as a failure. Random traffic uses a fixed seed.

| Group | Sequence |
|---|---|
| power_up_reset | reset from power-up with `sclk`, `sdi` and `load` active |
| fields | a one in each bit alone, all zeros, all ones and the nominal word |
| short_load | loads after 1 to 6 bits |
| load_during_shift | `load` raised after 1 to 6 bits of a word, then the word completed and loaded, and `load` held high |
| reset_mid_word | reset asserted between edges after 1 to 6 bits, then a clean write |
| back_to_back | 20 random words with no idle cycle between them |
| random | 3000 cycles of random `sdi` and `load`, with a reset at random about every 500 cycles |

The command bench ctrl_bench (benches/ctrl_bench.py) compiles and runs the testbench with Icarus Verilog and prints `failures` and `unknown_outputs` from its summary. It fails when Icarus is missing, the compile fails, or the summary is absent, garbled or not the sum of the groups.

## Implementation

The flow script (benches/ctrl_flow.py, with its design settings in flow/ctrl) runs the stock OpenROAD flow on the sky130hd platform from synthesis to routing. The flow repairs timing at the slowest and the fastest Liberty files of the PDK, with the derate and clock below. After routing, each corner is timed alone with OpenSTA on the final database and its extracted parasitics.

| Setting | Value |
|---|---|
| clock | `sclk`, 20 ns, 0.25 ns uncertainty |
| input delay | 10 ns (the falling edge), 0.2 ns at least on `sdi` for a chained part's `sdo` |
| output delay | 4 ns (20 % of the period) |
| derate | 0.95 early, 1.05 late |
| slow corner | ss, 100 C, 1.60 V |
| fast corner | ff, -40 C, 1.95 V |
| die | 70 um x 70 um, 30 % utilization |

The PDK has no fast Liberty file above 1.95 V, so the top of the supply range (1.98 V at 0 C) is not timed directly. The other fast files of the PDK, timed on the same routed block in OpenSTA runs made once by hand (not part of the flow script), move the hold slack by 0.37 ns per volt of supply (1.76 to 1.95 V at -40 C) and by 0.13 ps per degree (-40 to 100 C at 1.95 V). This puts the hold slack at 1.98 V and 0 C about 6 ps below the fast corner's, near 0.099 ns. It stays positive because the flow repairs hold to a margin of 0.1 ns.

The routed netlist then runs in the same testbench with the PDK's functional cell models and a 1 ns flip-flop delay, which checks that synthesis kept the reset values and the word order.

The command bench ctrl_flow prints the worst setup and hold slack of the two corners, the detailed router's violation count and the testbench figures of the routed netlist. It fails when a tool, report or figure is missing. The figures below come from `signoff run signoff/ormex.toml`, which runs both command benches.

| Figure | Value | Row |
|---|---|---|
| testbench checks | 7264 | |
| `ctrl_bench.failures` | 0 | ctrl_bench |
| `ctrl_bench.unknown_outputs` | 0 | ctrl_reset |
| `ctrl_flow.setup_slack_ns` | 6.61 ns (slow) | ctrl_setup |
| `ctrl_flow.hold_slack_ns` | 0.10 ns (fast) | ctrl_hold |
| `ctrl_flow.violations` | 0 | ctrl_route |
| `ctrl_flow.gate_failures` | 0 | ctrl_routed_bench |
| `ctrl_flow.gate_unknown_outputs` | 0 | ctrl_routed_reset |

The routed block has 14 flip-flops, 14 multiplexers, 4 clock buffers and inverters, and 33 buffers added by timing repair, most of them for hold.

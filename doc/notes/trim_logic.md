# IIP2 trim search (nuklo_trim_sar)

## Design

nuklo_trim_sar sets the 5-bit code of the IIP2 trim DAC by a successive-approximation search on the polarity of the in-phase IM2, taken against the f2-f1 beat. The code is sign-magnitude: bit 4 is the sign and bits 3 to 0 the magnitude, from -15 to +15. The DAC steers the magnitude's current to one side or the other by the sign. A positive code raises the in-phase IM2, so an IM2 above zero means that the code is too high.

After start, the search sets the code to 0 and asks for a measurement. The polarity at code 0 gives the sign bit (negative when IM2 is above zero). For magnitude bits 3 down to 0 it then sets the trial bit and asks for a measurement. The bit is kept while the polarity is still the one seen at code 0, and cleared once the polarity has turned. The search ends with done asserted and the code held until the next start. The code it finds lies next to the zero crossing of IM2, within one step, or at the end of the range where the offset lies beyond it.

The IM2 polarity is known only after at least one period of the f2-f1 beat, so every code change is followed by a four-phase handshake with the measurement logic:

1. The search waits until im2_valid is low, then asserts measure_request. The code does not change while the request is high.
2. The measurement logic asserts im2_valid with the polarity of the present code.
3. The search samples im2_positive on a clock edge where im2_valid is high, clears measure_request and moves to the next code in the same clock.
4. The measurement logic clears im2_valid.

The polarity is never read while im2_valid is low, whatever it shows. The wait in step 1 keeps a valid flag that lingers from the previous measurement from being taken for the new code. With valid four clocks after each request, a search ends 26 clocks (2.6 us) after start.

### Ports

All inputs are synchronous to clk and come from logic on the same 10 MHz clock. An input from another clock domain needs a synchroniser ahead of the port.

| port | direction | width | description |
|---|---|---|---|
| clk | input | 1 | 10 MHz clock, rising edge |
| reset | input | 1 | synchronous reset, active high |
| start | input | 1 | starts a search when idle or done; ignored during a search |
| im2_positive | input | 1 | high when the in-phase IM2 is above zero; read only while im2_valid is high |
| im2_valid | input | 1 | high when im2_positive holds the polarity of the present code |
| measure_request | output | 1 | asks for a measurement of the present code |
| done | output | 1 | high from the end of a search until the next start |
| trim_code | output | 5 | sign (bit 4) and magnitude (bits 3 to 0) for the trim DAC |

### Registers

| register | width | reset | description |
|---|---|---|---|
| state | 2 | idle | idle, release (waits for valid low), measure (waits for valid high), finished |
| step | 3 | 4 | 4 for the sign decision, then the magnitude bit under trial |
| sign | 1 | 0 | trim_code bit 4 |
| magnitude | 4 | 0 | trim_code bits 3 to 0 |
| measure_request | 1 | 0 | output register |
| done | 1 | 0 | output register |

Every output is a register, so all of them are defined from the first clock edge with reset high, whatever the inputs are. A search that ends on magnitude 0 with the sign set drives no DAC current, the same as code 0.

## Plant

`nuklo/trim_plant.py` gives the in-phase IM2 in uV for a code and a seed's untrimmed IM2 offset:

    im2 = offset + k_uv_per_lsb * sign(code) * sum(weight_i * bit_i)

The step weights of magnitude bits 0 to 3 are `STEP_WEIGHTS_LSB` (1, 2, 4 and 8) and the IM2 per LSB is `K_UV_PER_LSB` (2 uV). These are nominal values. 2 uV per LSB gives a range of +-30 uV, which covers the largest untrimmed term of the IIP2 notes (seed 4, +25.4 uV from one core). They will be replaced by values from the DAC's measured steps, and every function takes them as arguments.

`python3 -m nuklo.trim_plant TABLE` writes the table that the search testbench reads: a header line with the number of cases and codes, then one line a case with the offset and IM2 at codes -15 to +15. `--k-uv-per-lsb` and `--weights` override the two constants. The cases are 121 offsets a quarter LSB apart from one end of the range to the other (so both ends, every code and every half code are met exactly), and two offsets beyond each end (half an LSB past the end and three times the range).

## Testbenches

The `trim_rtl` bench (`benches/trim_rtl.py`, or `make trim-rtl`) writes the plant table into its run folder, builds both testbenches with `iverilog -g2012` and runs them with vvp. It prints `failures` and `unknown_outputs`, and exits non-zero when a testbench cannot be built or run, when the table cannot be written, or when a figure is missing or garbled.

The search testbench (`tb/nuklo_trim_sar_tb.sv`) runs one search for each case of the table. Its measurement model holds im2_valid low for 4 to 9 clocks after each request, varied from one request to the next, and drives the wrong polarity until valid rises. It then drives the true polarity of the table's IM2 at the present code, and keeps valid high for up to two clocks after the request falls. A case fails, with a line of its own, when:

- done is not asserted within 400 clocks of start;
- the final code is not one of the two codes next to the zero crossing of IM2, or, with the offset beyond the range, not the end code on that side;
- the search makes other than five measurements;
- the code changes while a request is pending;
- the code, done or the request moves in the eight clocks after done.

The reset test (`tb/nuklo_trim_sar_reset_tb.sv`) drives unknown and random values on every input, reset included, for nine clocks. It then applies the synchronous reset with unknown inputs, and checks every output bit for X or Z on each clock from the first reset edge on: while idle, through a whole search whose polarity is unknown whenever valid is low, and through a second reset applied in the middle of a search. It counts each unknown bit on each clock in `unknown_outputs`.

## Flow

`flow/run_flow.sh` (or `make trim-flow`) takes the search through the stock OpenROAD-flow-scripts in `$FLOW_HOME` on sky130hd, with `flow/config.mk` and `flow/constraint.sdc`. It works in `build/trim_flow` when run by hand and in `$SIGNOFF_DIR/orfs` under signoff, and empties that folder first. It runs synthesis to the final report (`make finish`) on two cores. The flow's `make lvs` fails as installed on sky130hd, and it is not called.

The die is 70 um square. The flow repairs at two corners (`CORNERS = slow fast`), with a hold margin of 0.2 ns. Both Liberty corners lie outside the specification's supply range, so they bound it:

| corner | Liberty |
|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 |

The clock has a period of 100 ns and 0.25 ns of uncertainty. Inputs arrive 20 ns after the clock edge and outputs are required 20 ns before the next one. A buf_2 drives each input and each output drives 10 fF.

After the flow, the script times 6_final.odb with the flow's SPEF once for each corner, with that corner's Liberty alone loaded, propagated clocks and a derate of 1.05 late and 0.95 early (`flow/time_corner.tcl`). The kit's extraction rules on this machine hold a single RC model, so both corners use the same parasitics. `nuklo/flow_reports.py` then reads the reports and prints the figures. `violations` is the sum of:

- routing DRC violations, from the last count in the detailed-routing log, which must agree with the number of violations listed in 5_route_drc.rpt;
- antenna violations (nets) after routing, from the routing log, which must agree with drt_antennas.log;
- max slew, max capacitance and max fanout violations from the flow's final report.

A missing report or section, a line that does not parse, an unfinished detailed route, a driver without parasitics, an error in the timing run or a failed flow step stops the script with a non-zero exit and no figure.

## Results

The figures come from `signoff sim signoff/nuklo.toml trim_rtl` and `signoff sim signoff/nuklo.toml trim_flow` on the committed RTL, with the machine shared with other runs.

| figure | limit | result |
|---|---|---|
| failures (125 cases) | at most 0 | 0 |
| unknown_outputs | at most 0 | 0 |
| violations | at most 0 | 0 |
| setup_slack_slow_ns | at least 0 | 76.548 |
| hold_slack_slow_ns | at least 0 | 1.041 |
| setup_slack_fast_ns | at least 0 | 78.742 |
| hold_slack_fast_ns | at least 0 | 0.175 |

The worst setup paths start at the inputs, 20 ns into the period. The design has 14 flip-flops and 147 cells (1081 um2, 36% of the core) after the flow, including 27 buffers from timing repair. The `trim_rtl` bench takes about 1 s. The `trim_flow` bench took 74 s, of which the flow took 71 s on two cores.

## Planted fault

`tests/faults/trim_polarity_before_valid.patch` makes the search act on the polarity in the clock after it raises the request, without waiting for valid. The [[fault]] entry expects the `trim_logic_bench` row to fail. In a run of `signoff run --only faults` on a configuration that holds only the logic's benches and this fault (the full configuration also reruns the circuit fault at every corner), the fault was caught with failures = 375. Every one of the 125 cases failed three ways: a wrong final code, a wrong number of measurements and a code that moved while a request was pending. The same run read unknown_outputs = 632, because the reset test drives an unknown polarity before valid and the sign bit took it up.

## Failures met

**Table read into an array.** Icarus refused `$fscanf` into an element of a real array inside an automatic task ("argument 3 is not assignable"). The value is now read into a scalar and then stored.

**End of the table.** After the last line, `$fscanf` returned 0 instead of -1 because of the trailing newline, and the check for values beyond the header's count stopped a good table. The check now accepts 0 when `$feof` is set.

**Empty antenna report.** The first flow run left drt_antennas.log empty, since the flow writes only violating nets there, and the reader stopped on the empty file. The antenna count now comes from the routing log, and the report must be empty exactly when that count is 0.

**Fault taken as a crash.** The first reset test stopped with `$fatal` when no request came within 200 clocks. Under the planted fault the bench then exited non-zero, which signoff counts as a crash and not as a catch. The reset test now reports a stalled search and goes on counting unknown outputs, and a stalled search is left to the search testbench to count.

**Thin hold slack.** With a hold margin of 0.1 ns in the flow, the fast corner's hold slack with the derate was 0.090 ns. The margin was raised to 0.2 ns, which gives 0.175 ns.

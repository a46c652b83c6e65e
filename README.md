# hemistep-interpolator

hemistep is the fine-time interpolator of one channel of a SPAD direct time-of-flight line sensor on
IHP SG13G2. It measures the time from a stop edge to the reference clock and resolves one 5 ns
period of the 200 MHz reference to 8 bits (1 LSB = 19.53 ps), with no bias, no calibration and no
lookup table. It is a cyclic Nutt-method interpolator with a calibration-free 2x time amplifier made
of two pulse-width doublers, carried from 0.35 um CMOS at 3.3 V and 100 MHz to `sg13_lv` devices at
1.2 V and 200 MHz. The same channel serves as Start and Stop interpolator, so its fixed offsets cancel.
The full datasheet is `doc/datasheet.rst`.

```
 CLK ─> hs_clock_rx ─CKG─────────────┬────────────────────────────┐
 EN ──────┘   └─RSTB                 v                            v
 STOP ─> hs_pulse_former ─X─> hs_sync (TSPC, fall then rise) ─Y─> hs_logic (SystemVerilog)
          │  ^   ^                                                │  sequencer, 8-bit up/down counter
          R  TA  TB     X toggles on the accepted STOP and        ├─ SEN, LAST ──> hs_pulse_former
          v  │   │      on each fall of TB; R = X xor Y           ├─ CODE[7:0], DONE
     hs_doubler A   hs_doubler B <─ B_IN = TA and not R           └─ RAW[2:0], RAW_VALID
```

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, -40 to 105 C |
| CLK | input | 200 MHz reference, from a clock buffer |
| EN | input | channel enable, asynchronous |
| STOP | input | pulse from the SPAD front end, its rising edge is the event |
| CODE[7:0] | output | fine code, valid while DONE is high |
| DONE | output | high from the end of a conversion until the next accepted stop |
| RAW[2:0] | output | N_i of the cycle just finished, valid while RAW_VALID is high |
| RAW_VALID | output | one period high after each cycle |

`hs_channel` holds the analog blocks. The logic, `rtl/hs_logic.sv`, is attached in the benches through
ngspice's d_cosim, and exchanges CKG, RSTB, Y, BUSY, SEN and LAST with it. On the routed logic CODE
and RAW settle after DONE and RAW_VALID rise, by up to 0.23 ns at slow and 0.10 ns at fast
(flow bench of the CI run named under Results), so a readout takes them at the next rising CKG edge.

## How a conversion works

The accepted stop toggles X. Y follows X at the first rising clock edge at least half a period later,
so the residue R = X xor Y lasts between half a period and one and a half periods. Doubler A stretches
R to twice its width. Doubler B starts at the clock-aligned edge of Y and runs until A's pulse ends, so
its output TB is twice the residue long and starts on a clock edge. The fall of TB toggles X again and
starts the next cycle. The logic counts the clock periods N_i between edges of Y, and at each edge its
code register takes 2 CODE + N_i in odd cycles and 2 CODE - N_i in even ones. After eight cycles

    CODE = sum over i = 1..8 of (-1)^(i-1) N_i 2^(8-i)   (mod 256)

For example, in the CI run named under Results a stop at 0.087 of the period gave N = 3, 3, 3, 4, 4,
4, 3, 3 and CODE = 243 at tt. The ideal code falls by one for each LSB that the stop comes later in
the period. The raw counts give the unwrapped value, and a conversion whose code disagrees with them
is not counted as good.

The logic raises LAST after the seventh edge of Y. The pulse former then holds A's input low from the
first falling clock edge after the eighth edge, so the ninth residue is never doubled and X toggles
exactly nine times. DONE rises one period after the ninth edge, SEN falls with it and returns the
accept flip-flop and the synchronizer to rest, and SEN rises again two periods later once both
doublers are idle. A stop 3 periods after EN rises is converted.

## Results

The delay line of both doublers is simulated from its drawn layout, extracted by Magic with
capacitance only, in every bench that contains it, and the logic is simulated from its routed
netlist with the wiring of the flow's SPEF wherever it runs on transistors or loads the channel.
The other analog blocks are simulated from their schematics, and the model's rows come from the
model fitted to block runs. All figures come from the CI run of `.ci/run` on 2026-12-21 on a clean
clone of commit 0556127 with an empty HOME, with trapezoidal integration at reltol = 1e-3.

| Row | Limit | Netlist | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| Doubler gain, line fit over 2.5 to 7.5 ns | 1.98 to 2.02 | extracted line | 2.0006 | 2.0026 | 2.0030 | 2.0022 |
| Doubler gain, `signoff/hs_delay_line.toml` | 1.98 to 2.02 | extracted line | 2.0014 | 2.0026 | 2.0031 | 2.0021 |
| Doubler residual after offset and gain removal | at most 15 ps rms | extracted line | 7.3 | 8.4 | 9.3 | 5.1 |
| Line span at the fast corner | at least 7.5 ns | extracted line | | | | 8.76 |
| Doubler gain sigma over mean, 30 mismatch samples | at most 0.5 % | extracted line | 0.292 % | 0.366 % | 0.375 % | 0.203 % |
| Fine-code error, four stops | at most 6 LSB | extracted line | 0.50 | 0.57 | 1.03 | 1.13 |
| Fine-code error of the first stop after enable | at most 6 LSB | extracted line | 0.66 | 0.76 | 1.30 | 0.69 |
| Good conversions of four stops, none extra | exactly 4 | extracted line | 4 | 4 | 4 | 4 |
| Energy per conversion, stop to re-arming, worst of four stops | at most 40 pJ | extracted line, routed logic | 41.61, not met | | | |
| Disabled supply current at 1.32 V, 105 C | at most 5 uA | extracted line, routed logic | | | | 3.48 (2.04 logic) |
| Logic bench, failed checks | 0 | RTL | 0 | | | |
| Outputs unknown after reset in Icarus | 0 | RTL | 0 | | | |
| Routing violations of the logic | 0 | routed logic | 0 | | | |
| Worst setup slack of the logic, slow and fast, 5 % derate | at least 0 ns | routed logic | 0.758 (slow) | | | |
| Worst hold slack of the logic, slow and fast, 5 % derate | at least 0 ns | routed logic | 0.039 (fast) | | | |
| Model against transistors, fine-code rms error, share of the allowed difference | at most 1 | model and extracted line | 0.256 | | | |
| Single-shot precision of a Start and Stop pair (stretch) | at most 30 ps | model | 22.09 | | | |
| Change of the disabled current over the 20 ns before | at most 1 % | extracted line, routed logic | | | | 0.47 % |
| Latest edge of Y after CKG rises | at most 0.6 ns | extracted line | 0.110 | 0.172 | 0.172 | 0.073 |
| Earliest edge of Y after CKG rises | at least 0.03 ns | extracted line | 0.083 | 0.134 | 0.136 | 0.057 |
| Latest release of RSTB after CKG rises | at most 0.6 ns | extracted line | 0.171 | 0.271 | 0.272 | 0.114 |
| Earliest release of RSTB after CKG rises | at least 0.03 ns | extracted line | 0.171 | 0.270 | 0.271 | 0.113 |
| Synchronizer first stage settled after the falling edge | at most 2300 ps | schematic | 583 | 818 | 1019 | 269 |
| Narrowest CKG pulse over 16 EN phases | at least 2 ns | schematic | 2.475 | 2.463 | 2.459 | 2.486 |
| Doubler gain from a 2.5 ns and a 7.5 ns pulse, nominal devices | 1.98 to 2.02 | extracted line | 2.0030 | 2.0003 | 2.0036 | 2.0023 |
| Power-up, RSTB low after the first falling CLK edge | at most 2 ns | schematic | 0.39 | 0.63 | 0.65 | 0.26 |
| Power-up, highest CKG over the next four periods | at most 100 mV | schematic | 1.5 | 1.5 | 1.4 | 1.8 |
| Power-up, highest RSTB over the next four periods | at most 100 mV | schematic | 0.03 | 0.02 | 0.02 | 0.04 |
| Worst DNL over the 256 codes | at most 1 LSB | model | 0.438 | | | |

The first seventeen rows are locked, the second one in the drawn line's own configuration, which
also passed DRC and LVS in that run and signed off. The other rows are
the project's own. The port-delay rows hold the channel to the input delays that
`flow/constraint.sdc` gives the logic, the doubler pair row is the short bench that the planted
delay-cell fault is aimed at, and the model's DNL row is held on the short bench that the planted model
fault is aimed at. The power-up rows are described under Known limitations in the datasheet, with a
fourth row that checks that the bench starts with CKG and RSTB high. The corners are tt (1.2 V,
27 C), ss_hot (1.08 V, 105 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C, and 105 C for the
disabled current), with worst-case passives at ss and best-case at ff. All four planted faults were
caught in that run. signoff's own table (`spec/table.md`) labels the rows "met on the schematic",
although every bench that holds the delay line simulates it as Magic extracts it (its `cells.spice`
says so).

The energy is counted from the stop until SEN rises again and the channel is armed for the next
stop, on the channel's supply and the logic's, and the datasheet splits it into its parts. The row
is missed after four recorded attempts (`doc/design_notes.rst`, Energy to re-arming on the routed
logic), so it stands in `signoff/pending` with its figure. The model's figures come from the model
bench, which fits the model to block runs at tt and sets it against the channel's own four stops.
Rows and aims still open, with their figures and reasons, are listed in `signoff/pending`, which CI
prints. The runs outside CI (`make mismatch`, `make crossed`, `make sweep`, `make setup`) are
recorded in `doc/runs.rst` and `doc/design_notes.rst`.

## CPU time of CI

The CI run of commit 52eee97, with the code of commit 0556127 and the datasheet, took 36 minutes of
wall time on 8 cores and 194 CPU minutes (user and system time of `.ci/run` and everything it
started, 11,644 s), on 2026-12-21 on a clean clone with the package installs and nothing else on the
machine. On 2 cores the same work would take about 97 minutes, inside CI's 120. Its figures are
those of the CI run of commit 0556127 to the last digit. The same code took 209 and 220 CPU minutes
in the runs of commits 232628f and 0556127, with two to four ngspice runs of another job beside
them, so the margin to the 200 minutes is small and shrinks with load. The channel bench takes about
120 of those minutes, 24 of them in the logic's runs, the model bench 24, doubler_mc about 30 and
model_blocks with its fault 5. `make sweep` took 42 minutes on 8 cores (196 CPU minutes), and the
layout, DRC, LVS and extraction of the line take under 20 s.

## Datasheet

`doc/datasheet.rst` gives the rest: the blocks, every change from the 0.35 um original with its reason,
the energy and current breakdown, precision and linearity from the model, the layouts of the line and
the logic, the area, the CPU time of each bench and the known limitations.

## Building and testing

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Only SIGNOFF PASS, its last line, is signed off |
| ngspice 45 with XSPICE and its `vlnggen` script | every bench, and the logic through d_cosim |
| Verilator 5 and g++ | the logic's d_cosim library and its self-checking bench, built from source |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the logic's reset test |
| Magic 8.3 | the delay line's layout script, and the extraction inside `signoff` |
| Yosys with `read_slang` | the logic's synthesis, inside the flow and in `make netlist` |
| OpenROAD 26Q2 with the ORFS flow at `$FLOW_HOME`, and KLayout | the logic placed and routed on the kit's cells (`make flow`), and its timing in the flow bench |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | device models, standard cells, Magic's device generators and the KLayout rule deck |
| KLayout's Python module in `$PYTHON_EXE` | the layout picture (`make picture`, `make plots`), not needed by CI |
| Python 3.11 with numpy, scipy, matplotlib and pytest (`requirements.txt`) | measurement scripts, the datasheet plots and their tests |

Two commands do the work on a fresh machine, and a third runs the 32-stop sweep outside CI:

    make all    # builds the logic, converts the four stops at tt and prints the codes and their errors
    make test   # runs pytest, then signoff run on each configuration in signoff/
    make sweep  # converts 32 stops at tt in eight groups and gives their error with one common offset

`make flow` places and routes the logic with the stock ORFS flow, and `make routed` writes the
routed netlist with its wiring as SPICE, which every bench with the logic on transistors or its pins
as a load includes. `.ci/run` installs what CI needs and calls `make test`. `make` alone lists the
targets. One bench at one corner, while designing:

    make sim BENCH=channel CORNER=tt

A recorded channel run can be replayed through another logic netlist, for example one from
`make netlist`, with `python3 -m hemistep.replay FOLDER --netlist FILE --header FILE --init FILE --out
FOLDER`, where FOLDER is a `stopN` folder of a `signoff sim` run of the channel.

The datasheet plots are drawn from a sign-off build folder into `doc/` by `make plots
RUN=build/signoff/hemistep LABEL="CI run of commit 0556127, tt"`. It writes `doubler.png`,
`clock_gate.png`, `code_error.png` and the layout picture, and fails with no plot written if an
input is missing or unreadable. Each plot carries the label and says whether it shows the schematic,
the extracted line or the model. Single plots can be drawn anywhere with `python3 -m hemistep.plots
RUN OUT --run LABEL --plot doubler`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE |
| `rtl/` | sequencer, code register, clock gate and the d_cosim wrapper |
| `flow/` | the logic's ORFS configuration, its constraints and the clock-tree hooks |
| `layout/` | the delay line's Magic script and the script that draws its picture |
| `benches/` | ngspice decks, the logic's Verilator bench and the SPAD front-end bench model |
| `hemistep/` | measurement scripts: doubler fit, fine-code figures, channel runs, clock-gate pulses, the logic bench, the netlist converters, the flow bench, the logic's energy, the model of errors and noise with its bench, and the datasheet plots |
| `tests/` | pytest tests of the measurement scripts, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `sweeps/` | configurations of the runs outside CI (`make mismatch`, `make crossed`, `make sweep`) |
| `doc/` | datasheet and its plots, design review table, design notes and the runs outside CI |
| `mk/` | make fragments that build the logic library, the synthesized and routed netlists and the layout |

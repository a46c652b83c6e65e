# hemistep-interpolator

hemistep is the fine-time interpolator of one channel of a SPAD direct time-of-flight line sensor on
IHP SG13G2. It measures the time from a stop edge to the reference clock and resolves one 5 ns
period of the 200 MHz reference to 8 bits (1 LSB = 19.53 ps), with no bias, no calibration and no
lookup table. It is a cyclic Nutt-method interpolator with a calibration-free 2x time amplifier made
of two pulse-width doublers, carried from 0.35 um CMOS at 3.3 V and 100 MHz to `sg13_lv` devices at
1.2 V and 200 MHz. The same channel serves as Start and Stop interpolator, so its fixed offsets cancel.

```
 CLK ─> hs_clock_rx ─CKG─────────────┬────────────────────────────┐
 EN ──────┘   └─RSTB                 v                            v
 STOP ─> hs_pulse_former ─X─> hs_sync (TSPC, fall then rise) ─Y─> hs_logic (SystemVerilog)
          │  ^   ^                                                │  sequencer, 8-bit up/down counter
          R  TA  TB     X toggles on the accepted STOP and        ├─ SEN, LAST ──> hs_pulse_former
          v  │   │      on each fall of TB; R = X xor Y           ├─ CODE[7:0], DONE
     hs_doubler A   hs_doubler B <─ B_IN = TA and not R           └─ RAW[2:0], RAW_VALID
```

## Results

The delay line of both doublers is simulated from its drawn layout, extracted by Magic with
capacitance only, in every bench that contains it. The other analog blocks are simulated from
their schematics. All figures come from the CI run of `.ci/run` on 2026-12-21 on a clean clone of
commit f0c5255, with trapezoidal integration at reltol = 1e-3. The channel's energy and the
disabled current include the logic synthesized onto the kit's cells and run on transistors, from
the synthesized netlist without wiring.

| Row | Limit | Line | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| Doubler gain, line fit over 2.5 to 7.5 ns | 1.98 to 2.02 | extracted | 2.0006 | 2.0026 | 2.0030 | 2.0022 |
| Doubler gain, `signoff/hs_delay_line.toml` | 1.98 to 2.02 | extracted | 2.0014 | 2.0026 | 2.0031 | 2.0021 |
| Doubler residual after offset and gain removal | at most 15 ps rms | extracted | 7.3 | 8.4 | 9.3 | 5.1 |
| Line span at the fast corner | at least 7.5 ns | extracted | | | | 8.76 |
| Doubler gain sigma over mean, 30 mismatch samples | at most 0.5 % | extracted | 0.292 % | 0.366 % | 0.375 % | 0.203 % |
| Fine-code error, four stops | at most 6 LSB | extracted | 0.56 | 0.60 | 0.88 | 0.65 |
| Fine-code error of the first stop after enable | at most 6 LSB | extracted | 0.75 | 0.80 | 0.97 | 0.00 |
| Good conversions of four stops, none extra | exactly 4 | extracted | 4 | 4 | 4 | 4 |
| Energy per conversion, worst of four stops | at most 40 pJ | extracted | 38.6 (19.3 channel and 19.3 logic) | | | |
| Disabled supply current at 1.32 V, 105 C | at most 5 uA | extracted | | | | 3.27 (1.82 logic) |
| Logic bench, failed checks | 0 | RTL | 0 | | | |
| Outputs unknown after reset in Icarus | 0 | RTL | 0 | | | |
| Synchronizer first stage settled after the falling edge | at most 2300 ps | none | 472 | 773 | 852 | 271 |
| Narrowest CKG pulse over 16 EN phases | at least 2 ns | none | 2.477 | 2.465 | 2.462 | 2.487 |

The first twelve rows are locked, the second one in the drawn line's own configuration, which
also passed DRC and LVS in that run and signed off. The last two are the project's own rows for
the synchronizer and the clock gate. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C),
ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C, and 105 C for the disabled current), with
worst-case passives at ss and best-case at ff. All three planted faults were caught in that run.
The model's rows and the logic's flow are not built yet.

The energy of the worst stop (stop 1) splits as below at tt. The clocked analog part is from the
clocked_energy bench (3.56 pJ over a 31.7-period conversion, on the same clocked blocks, from a
`signoff sim` run on 2026-12-20) and the doublings are the rest. A doubling costs 0.439 pJ fixed
and 0.079 pJ per ns of residue at tt, by the doubler bench's fit of each pulse's energy against its
width.

| Part | Energy at tt |
|---|---|
| Channel, from the channel bench's supply | 19.3 pJ |
| of which the clocked analog parts, from the clocked_energy bench | about 3.6 pJ |
| of which the doublings and the rest, by difference | about 15.7 pJ |
| Logic synthesized onto kit cells, on transistors, without wiring, to its own DONE | 19.3 pJ |
| Whole channel | 38.6 pJ |
| A period while armed and waiting for a stop, channel and logic | 0.147 pJ |

The design aims at 36.5 pJ, with 10 pJ for the logic, and that aim is still missed. Rows and aims
still open, with their figures and reasons, are listed in `signoff/pending`, which CI prints. The
runs outside CI (`make mismatch`, `make crossed`, `make sweep`) are recorded in `doc/runs.rst`. Over
32 stop times at tt on the extracted line the worst fine-code error after one common offset is
1.64 LSB, against the 3 LSB of the stretch row, and all 32 conversions are good.

## Delay line layout

![Left end of the drawn delay line: the dummy and the first five cells](doc/hs_delay_line.png)

`hs_delay_line` is drawn by `layout/hs_delay_line.tcl`, which `make layout` runs in Magic. It
draws each of the eight devices once from the kit's generators, places them into `hs_delay_cell`,
and then sets 50 cells, the far-end cell and a dummy at each end in one row, every cell in the same
orientation. The devices lie across the row and the four stacks stand in one column, with the
forward inverter below the VDD rail and the reverse inverter above it, turned by 180 degrees. Each
data gate is contacted at the edge of its own node, so a line node is a single Metal1 strap at a
cell boundary and never crosses a cell. DIR and DIRB run along the row on Metal2, far apart. The
dummies hold A and DIR at VDD and B and DIRB at VSS, and load neither the line nor DIR and DIRB.
The picture above shows the left end of the row (`make picture`, from the GDS of `make layout`).
The figures below are from the CI run named under Results, on the line as Magic extracts it.

| Figure | Value |
|---|---|
| One cell | 1.96 x 10.96 um, 21.5 um2 |
| Whole line, 53 cells | 1189 um2 |
| Wiring of one line node, extracted | 2.04 fF, 0.21 fF of it to each neighbouring node |
| Wiring of DIR and DIRB, extracted | 43 fF and 45 fF, 2.5 fF between them |
| DRC, KLayout deck of the kit | no violation |
| LVS, Magic and netgen | 424 devices and 6 ports match |

Magic extracts capacitance only, so the wires carry no resistance in any bench. The schematic of
the line carries no wire loads, and every bench of the channel simulates the extracted line.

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
ngspice's d_cosim, and exchanges CKG, RSTB, Y, BUSY, SEN and LAST with it.

## How a conversion works

The accepted stop toggles X. Y follows X at the first rising clock edge at least half a period later,
so the residue R = X xor Y lasts between half a period and one and a half periods. Doubler A stretches
R to twice its width. Doubler B starts at the clock-aligned edge of Y and runs until A's pulse ends, so
its output TB is twice the residue long and starts on a clock edge. The fall of TB toggles X again and
starts the next cycle. The logic counts the clock periods N_i between edges of Y, and at each edge its
code register takes 2 CODE + N_i in odd cycles and 2 CODE - N_i in even ones. After eight cycles

    CODE = sum over i = 1..8 of (-1)^(i-1) N_i 2^(8-i)   (mod 256)

For example, in the CI run a stop at 0.086 of the period gave N = 3, 3, 3, 4, 3, 2, 2, 3 and
CODE = 241 at tt. The ideal code falls by one for each LSB that the stop comes later in the period. The raw counts give the
unwrapped value, and a conversion whose code disagrees with them is not counted as good.

The logic raises LAST after the seventh edge of Y. The pulse former then holds A's input low from the
first falling clock edge after the eighth edge, so the ninth residue is never doubled and X toggles
exactly nine times. DONE rises one period after the ninth edge, SEN falls with it and returns the
accept flip-flop and the synchronizer to rest, and SEN rises again two periods later once both
doublers are idle. A stop 3 periods after EN rises is converted.

## Changes from the 0.35 um original

| Change | Reason |
|---|---|
| `sg13_lv` devices at 1.2 V in place of 0.35 um CMOS at 3.3 V | the sensor's process |
| 200 MHz reference, 8 bits of 5 ns | a 19.5 ps LSB, close to the original 20 ps |
| 50 bidirectional stages of two tristate inverters, enables at the rails | the drawn line holds 8.76 ns at ff_cold, and rail-side enables cut the error of period 2 tau from 22 to 4.6 ps rms at ss_hot |
| slow stages, with long data devices and every width three quarters of the first cell's | a doubling takes about 30 % less energy, because fewer cells load DIR and each carries less current |
| devices laid across the row, each data gate contacted at the edge of its own node | a line node carries 2 fF of wiring and never crosses a cell, which keeps the gain sigma under its row on the extracted line |
| DIR and DIRB shorted together when the front turns round, before their drivers take over | the reversal's nets cross mid-rail together, which cut the gain sigma at ss_hot from 0.51 % to 0.25 % and the doubling's fixed energy by a sixth |
| eight doubling cycles, the ninth residue never doubled | a ninth doubling would toggle X a tenth time and start a conversion with no stop |
| STOP taken by an accept flip-flop clocked by STOP | a second avalanche or a STOP already high at arming can't disturb a conversion |
| EN sampled on the falling edge of the CLK pin ahead of the clock gate | only whole clock pulses reach the channel, for any EN phase |
| synchronizer of two single-phase-latch flip-flops with a clear and keepers | nothing inside switches while X is steady, no node floats while the clock is gated off, and the first stage regenerates |
| STOP gated by the retimed enable ahead of the accept flip-flop | a disabled channel does not switch on avalanches, and a STOP held high across a re-arm makes no edge |
| logic clocked by need, behind latch clock gates | the first logic, all on CKG, cost 40.7 pJ a conversion on the kit's transistors |
| Y captured on the falling clock edge inside the logic | a clock tree in the routed logic can't put an edge of Y in the counters' setup and hold window |
| SEN held low after a re-enable until both doublers are idle | a doubler still running after a short disable can't toggle X with no stop |

## CPU time

One thread per ngspice run on this machine (8 cores), from the CI run named under Results, on the
extracted line. The runs of that CI shared the machine, so the figures read high, and where a deck
prints no CPU time its wall time is given.

| Bench | What one run simulates | Time of one run |
|---|---|---|
| doubler | 24 widths and the 12 ns span pulse, 344 ns | 132 to 150 s of wall time |
| doubler_mc | one mismatch sample, 50 ns (30 samples at each corner) | 16 to 55 s, 21 s on average |
| channel | four stops, one ngspice process each, 250 to 290 ns each | 473 to 727 s a stop |
| channel, logic at tt | the synthesized logic over each stop's run | 609 to 681 s a stop |
| idle | 60 ns disabled, logic in reset, 20 ps steps | 788 s |
| sync | 12 bisection runs and 61 steps of 1 ps, 7 ns each | 214 to 228 s of wall time |
| clock_gate | 16 enable phases, 501 ns | 148 to 170 s of wall time |
| logic | Verilator build and 522 cases | about 21 s, mostly the build |
| reset | Icarus compile and 34 periods from power-up through a reset | under 0.1 s |

At tt the channel bench runs its four logic runs after the channel runs, so one conversion with its
logic costs about 21 CPU minutes there. The whole CI run, from a clean clone with the package
installs, took 46 minutes of wall time on 8 cores on 2026-12-21, with nothing else running.
`make sweep` takes 41 minutes on 8 cores, and the layout, DRC, LVS and extraction of the line take
under 20 s.

## Building and testing

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. Only SIGNOFF PASS, its last line, is signed off |
| ngspice 45 with XSPICE and its `vlnggen` script | every bench, and the logic through d_cosim |
| Verilator 5 and g++ | the logic's d_cosim library and its self-checking bench, built from source |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the logic's reset test |
| Magic 8.3 | the delay line's layout script, and the extraction inside `signoff` |
| Yosys with `read_slang` | the logic synthesized onto the kit's cells for the power benches |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | device models, standard cells, Magic's device generators and the KLayout rule deck |
| KLayout's Python module in `$PYTHON_EXE` | the layout picture (`make picture`), not needed by CI |
| Python 3.11 with numpy and pytest (`requirements.txt`) | measurement scripts and their tests |

Two commands do the work on a fresh machine, and a third runs the 32-stop sweep outside CI:

    make all    # builds the logic, converts the four stops at tt and prints the codes and their errors
    make test   # runs pytest, then signoff run on each configuration in signoff/
    make sweep  # converts 32 stops at tt in eight groups and gives their error with one common offset

`.ci/run` installs what CI needs and calls `make test`. `make` alone lists the targets. One bench at
one corner, while designing:

    make sim BENCH=channel CORNER=tt

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one block a file, hand-written SPICE |
| `rtl/` | sequencer, code register, clock gate and the d_cosim wrapper |
| `layout/` | the delay line's Magic script and the script that draws its picture |
| `benches/` | ngspice decks, the logic's Verilator bench and the SPAD front-end bench model |
| `hemistep/` | measurement scripts: doubler fit, fine-code figures, channel runs, clock-gate pulses, the logic bench, the netlist converter and the logic's energy |
| `tests/` | pytest tests of the measurement scripts, and the planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `sweeps/` | configurations of the runs outside CI (`make mismatch`, `make crossed`, `make sweep`) |
| `doc/` | design review table, design notes and the runs outside CI |
| `mk/` | make fragments that build the logic library, the synthesized netlist and the layout |

## Known limitations

- After power-up each delay line settles through fronts that can take two passes of the line, and
  BUSY keeps SEN low until they have died out. EN must come after that for the
  first stop to be converted 3 periods later.
- The clock receiver's EN flip-flop has no reset. Until the first falling CLK edge after power-up it
  can come up enabled and pass one CKG pulse.
- The logic costs about twice its 10 pJ budget, so the design's aim of 36.5 pJ a conversion is
  missed, although the 40 pJ row is met (see Results).
- At the crossed corners sf, 1.08 V, 105 C, fs, 1.08 V, 105 C and fs, 1.08 V, -40 C the doubler's
  residual is 17.0, 18.9 and 23.5 ps on the extracted line, over the 15 ps of the project's own row
  (`doc/runs.rst`).
- The stage budgets of 2 % fall-edge sigma(tau)/tau at ss_cold and 12 fF on a line node were last
  measured on the first cut (2.3 % and 12.4 fF), not on the drawn cell.
- The four stop phases of a run read a 3 % high loop gain as only 1.6 LSB, so that case is a listed
  miss of the tests.

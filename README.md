# ufleak

ufleak characterises a small set of custom sky130A standard cells with ngspice and writes Liberty that OpenSTA and Yosys read. Leakage is its point. Every reachable input state of a cell has its own `leakage_power` group, three-state cells keep their high-impedance states, and `cell_leakage_power` is weighted by the input probabilities in `conditions/state_probability.toml`. Leakage over supply, temperature and channel length comes from response surfaces fitted to a Box-Behnken design, so the leakage of a new corner or a sweep needs no new model load. Timing at a new corner is simulated on an index grid that must first be refined and committed (`make grids CORNERS=...`).

## Design

A Python package (`ufleak`) writes ngspice decks from templates, runs them in a joblib pool and fits, checks and writes Liberty. make drives the steps, and every step runs in the project folder (the current directory, or the one given by `--root`).

Every deck is a SPICE template in `ufleak/decks/`, filled by `string.Template`: `delay*.sp` for timing, `leakage*.sp` for the leakage design and validation runs, `resimulation*.sp` for the state re-simulation of a written library, `capacitance*.sp` for the transient and AC pin-capacitance runs, `rough*.sp` for the own check of energy, disable delay and capacitance, and `path*.sp` for the timed paths. A template that names a value the code does not give, or lacks one it gives, stops the run with an error naming the file and line.

| step | what it does | output |
|---|---|---|
| `make cells` | takes kit subcircuits from the kit's SPICE and reads every netlist | build/cells/ |
| `make leakage` | one ngspice session per cell and process over every state and design point | build/leakage/PROCESS/CELL.json |
| `make validate` | the same deck writer at unseen points (cube vertices, 12 seeded interior points per band, every written corner) | build/validation/PROCESS/CELL.json |
| `make fit` | log-quadratic surfaces per rail and temperature band, and the Pareto table | build/fit/, build/reports/pareto.md |
| `make timing` | NLDM delay, slew and internal power on the committed grids, and pin capacitance as charge over swing | build/timing/CORNER/CELL.json, build/reports/side_states.md |
| `make grids` | checks each cell's committed index grid at grid-cell centres and refines it where one misses (a development step, never run in CI) | cells/grids/CELL.json, build/reports/grids.md |
| `make vt` | gate sweeps of every drawn device flavour and size at tt, ss and ff, threshold voltages by two methods, the operating points that check each figure, and the NAND3 pair at tt | build/vt/PROCESS.json, build/reports/vt.md |
| `make lib` | one Liberty per cell and corner, merged per library set and corner, with the corner's threshold voltages beside it | build/lib/SET__CORNER.lib, build/lib/SET__CORNER.vt.md |
| `make verilog` | functional Verilog models whose specify delays are the tt_025C_1v80 table entries at the middle slew and load | verilog/CELL.v |
| `make check` | the project's own checks, the timed paths and the mapping | build/reports/checks.md, unseen.md, unseen.png, held.md, kit_leakage.md, rough.md, paths.md, mapping.md |
| `make paths` | the timed paths alone: OpenSTA with and without SPEF, and its SDF read back, against ngspice | build/reports/paths.md, path_checks.md |
| `make map` | the mapping alone: Yosys maps rtl/ onto each written library, proven equal to the RTL | build/reports/mapping.md, map_checks.md |
| `make signoff` | `signoff run signoff/ufleak.toml` | build/signoff/ufleak/ |
| `make release` | every listed corner built, checked and signed off, then collected (see Release) | build/release/ |
| `make test` | pytest | |

`CORNERS="tt_025C_1v80 ss_100C_1v60"` and `CELLS=...` narrow any step. Without them the unmarked corners of `conditions/corners.txt` (tt_025C_1v80 and ss_100C_1v60) and every built cell of `cells/cells.toml` are made. A corner marked `release` there is built only when named in `CORNERS` or with `RELEASE=1`, which takes every listed corner. A corner named in `CORNERS` must be listed in `conditions/corners.txt`, and every step refuses one that is not before it runs. Each step with a pool prints the jobs done of those queued, the elapsed time and an estimate of the time left. `SETS=ufleak_hot` makes `make lib` merge only the named sets of `conditions/libraries.toml` and `make check` read only their libraries, and without `CELLS` it takes the sets' cells. CI builds every cell at tt_025C_1v80 and only the hot sample at ss_100C_1v60 this way.

### Leakage

- Every device line of every deck gives W and L as plain numbers, and at k = 1 exactly as the cell's netlist writes them. A size in braces goes through ngspice's parameter code, which puts a 1 um sky130 device in another width bin: the kit nand3_1 in A&B&C at ff_100C_1v95 draws 0.569 nA as written and 0.732 nA with `l={150000u*lscale}` (tests/test_plain_sizes.py). `make cells` refuses a netlist with a braced size, and a deck with a W or L that is not a plain number is refused before it runs.
- The length factor k multiplies each device's own drawn length, from 1.0 to 1.0667, and is carried by copies of the cell, one per k level of the session, each with its lengths written as numbers (150000u at k = 1.0667 is 160005u). The k = 1 copy is the netlist's own text. The design session holds the three design levels. The validation takes the interior points' k from four fixed levels that are not design levels (1.011, 1.022, 1.044 and 1.056), so its session holds six copies with the vertices' 1.0 and 1.0667. Written corners take k = 1.
- One source per rail and input level feeds every copy, and each copy reads its rail currents through 0 V sources of its own, so one op gives every copy. Per VDD and temperature the session sets `option temp` and `alter`s the supplies, and per state it `alter`s the inputs, with no `reset`. `destroy all` follows each print, because an `alter` slows with the plots a session keeps. Each op echoes its temperature and node voltages, and the parser refuses any point whose echo differs from the intent.
- Every deck sets `gmin=1e-18` and `abstol=1e-16` as `.option` cards and `set num_threads=1`. The leakage decks also allow 400 Newton iterations (`itl1`), because an op starts from the last state's solution. In a trial of the design and validation sessions of nand3_1, o22ai_1 and ufl_ebuf_1 at tt, ss and ff, seven of the 18 fell back to gmin stepping at the default 100 and none at 400. A log that shows gmin or source stepping or a transient op is refused like an error, in every deck: 25 copies of o22ai_1 in one op at tt and -24 C fail every stepping method, and ngspice takes a transient op and exits 0 with currents that fail the supply balance. The rails VPWR, VPB, VGND and VNB are separate sources, and the cell's ground is never node 0.
- Temperature is split into four bands (-40, 1.25, 42.5, 83.75 and 125 C), each with the 13-point Box-Behnken layout in VDD (1.60 to 1.95 V), temperature and k. The log of each rail current is fitted separately, after flooring at 1 fA. A rail below 1 fA at every point of a band is dropped for that band.
- State leakage power is the sum of each terminal's voltage times the current into it, which is VDD times the current drawn from VPWR and VPB.
- A three-state cell's high-impedance states are simulated with the output held through its own source, once at 0 and once at VDD, because on a bus another driver holds it. Each held variant is a state of the deck (`A&!TE Z=0`, `A&!TE Z=1`) with its own surfaces. Held at VDD, the hold source's current adds to the power, and the supply balance counts it with the rails. The written value is the greater of the two predictions at the written corner. The state re-simulation compares it with the greater simulated variant and writes build/reports/held.md, which gives the free output's value beside the two held ones.
- The state re-simulation of a written library is a second route: its own deck (`ufleak/decks/resimulation.sp`) and parser in `ufleak/resimulation.py` simulate the cell's netlist text as written at k = 1, one state an op, at the library's own voltage and temperature, and share no deck code with the leakage writer.
- A corner or sweep point outside 1.60 to 1.95 V, -40 to 125 C or k 1.0 to 1.0667 is refused, because the surfaces are not fitted there.

`python3 -m ufleak sweep --cell ufl_nand3_svt_1 --process tt --vdd 1.6:1.95:0.05 --temp -40,25,125 --k 1.0,1.05 --plot sweep.png` prints state leakage from the surfaces.

### Timing and power

- One ngspice session per cell, corner, input pin and side state runs two transients at every grid point, one for each input edge. Each transient starts from the DC operating point of its initial input levels and moves the pin once, so no edge starts where another left the cell's internal nodes, as every direct run that judges the library starts it. The side inputs sit at a level that lets the pin switch the output, and the timing sense follows from the function. The same holds for internal energy and pin capacitance.
- A pin with one such side state has one arc. Where a pin has several, each is simulated. A cell with `side_states = "split"` in the cell list, or a pin whose sense differs between side states (the MUX2's S), gets one arc per side state, written with its full `when`. Otherwise one arc takes the slowest side state at every table entry, with the slew and energy of that state, and the levels the side states share as its `when` (the MUX2's A0 arc holds when `!S`). `python3 -m ufleak timing` writes build/reports/side_states.md, which gives how far the side states of each such pin move its delays and slews, as a ratio to the 5% or 2 ps arc bound.
- A three-state output's enable pin has a `three_state_enable` and a `three_state_disable` arc, simulated once for each level of the other inputs. In the enable edge's transient the output is held at the other rail through 1 kOhm from the DC operating point until just before the edge, so it starts there as signoff's arc check starts it. The disable edge's transient starts from the DC point of the enabled, driven output and switches in the cell list's `disable_resistor` to that other rail as the pin starts to move, and its delay runs from the pin's 50% point until the output has moved 10% of VDD from its rail. `cell_rise` of the disable arc is an output leaving 0 and `cell_fall` one leaving 1. The disable arc has no energy tables, and its transitions are zero in the scalar template as in the kit's ebufn cells, because OpenSTA asks for them and a released output makes no edge of its own.
- The input edge is the library's `normalized_driver_waveform`, a straight ramp whose 0 to 100% time is the slew divided by 0.6. Delay is taken at the header's 50% points and slew between its 20% and 80% points, all by `meas`. The deck templates are `ufleak/decks/delay.sp` and `delay_point.sp`.
- Each transient holds its levels for 20 ps, and its window is the ramp plus twice the expected delay and six times the expected output slew (0.2 ns at least), with the expectations read from the kit tables of the cell's grid cell. The largest time step is at most a fortieth of the faster of the ramp and the output edge, shortened so that each quarter of the 20 ps hold is a whole number of steps, because the hold's sources change only there (a held output is released from 10 to 15 ps, and the edge starts at 20 ps). The print step of the `tran` equals it, so ngspice starts at a hundredth of it and doubles, and its time points stay at least a quarter of a step clear of those breakpoints. ngspice stopped with "Timestep too small" where its time points came within 0.1 fs of a breakpoint: with the plain fortieth in nand3_1's A at ss_n40C_1v60 (53.8 ps slew, 3.86 fF) and ufl_ebuf_1's TE at ff_n40C_1v95, and with a print step ten times the largest step in o22ai_1's A1 at ff_100C_1v95. The path and own-check decks treat the quarters of their 1 ns hold the same way. A point whose output has not settled within 2% of VDD at the end of its window fails.
- Internal energy is the energy drawn from VPWR and VPB over the edge's window, less the initial state's DC current up to the input's 50% point and the final state's DC current after it, each from an op at that state's levels (an op at the initial levels before the transient and one at the final levels after it). Where the output rises, C VDD times the output's own change of voltage over the window is taken off as well, the energy that charged the load (C VDD^2 on an output settled at VDD); a falling output's load draws nothing from the supplies. What the cell still draws at the window's end beyond the final state's DC current, such as stack nodes charging below threshold, is counted, so the own check's direct runs end their windows by the same rule. Each input pin also gets `internal_power` for a toggle that leaves the output unchanged, with the other inputs at the level that holds it. Where no such level holds a driven output, as for ufl_ebuf_1's A, the toggle is taken with the output high impedance, and its level is not checked because a released output settles at no rail. TE has no such toggle.
- Delay decks set `abstol=1e-15` instead of `1e-16`, because at `1e-16` ngspice stops some points with "timestep too small" on an input source's branch. On the two points where it stopped (inv_8 at 10 ps and 0.5 fF, and a ufl_nand3_svt_1 B-pin centre point, both at tt), single-point decks at `1e-15` and `1e-14` gave the same delays and slews to 7 digits.
- Pin capacitance is the charge drawn through the pin, over VDD, from the start of its ramp until 2 ns after the ramp ends, rise and fall apart. The ramp is the driver waveform at a 0.1 ns slew (0 to 100% in 0.167 ns). For a pin that sets the function, the side inputs sit at the state that lets the pin switch the output into 5 fF. The value, the charge through the pin's coupling to the switching output included, therefore holds for a receiving pin whose toggle switches its cell's output. A pin whose toggle leaves its output unchanged draws less, so STA overstates the delay of a net whose fanout pins do not switch (see Timed paths). Each edge is a transient of its own that starts from the DC operating point and holds its levels for 1 ns before the ramp. (A trial of the ufl_ebuf_1 deck at tt_025C_1v80 with a 0.1 ns hold stopped every run with "timestep too small" 75 ps in, at a corner of the hold source's waveform.) An enable pin never switches the function. The edge that drives the output starts with the output held through 1 kOhm at the level its data drives, released between 0.5 and 0.75 ns, because a high-impedance output keeps the level last driven onto it. The edge that releases it starts from the driven output. A run in which the output moves more than 10% of VDD from the data's level fails. An enable edge couples about 47 mV onto the released output on the 5 fF load. A three-state output's capacitance is measured with the enable low, on a second, unloaded copy of the cell whose output is ramped by its own source, and the greater over the data levels is kept in the timing result. A test compares it with the mean small-signal capacitance from an AC run swept over 0 to VDD, within 10%. It is not written, because STA adds an output pin's capacitance to the net that the pin drives while the output's own tables hold it already (see Timed paths).
- Index grids start from the kit's own grid of the grid cell at the nearest shipped corner. `make grids` checks each committed grid (or the kit's, where none is committed) at every grid-cell centre, and adds points where bilinear interpolation misses ngspice there by more than 2.5% or 1 ps in delay or slew (half of signoff's bound) or 2.5% or 0.1 fJ in energy (half the own check's relative bound and its whole floor), for at most six passes. A missed cell is split on the axis whose curvature explains the miss, or on both. Each checked grid is written before it is refined, so an interrupted `make grids` goes on from its last check. The grids are committed in cells/grids/, so CI and `make release` simulate the final grids only, and cells/grids/README.md says how they were made. A cell whose grid still misses after the last pass is left out of its corner's libraries by `make lib`, and it must stand in signoff/pending as `liberty:CELL/CORNER/present`.

### Timed paths, SPEF and SDF

signoff judges one arc at a time, so whole paths are checked here. Each case in paths/ holds a Verilog netlist of our cells with its side inputs tied, its SDC (input transition, output load, a virtual clock and the port delays), a wire list of one pi model per net (R between driver and load, half the C at each end) and case.toml (corner, library set, the runs and the stages named on each).

| case | corner, library | stages | runs |
|---|---|---|---|
| chain_tt | tt_025C_1v80, ufleak | inv_8, nand3_1 (A), ufl_nand3_svt_1 (B), o22ai_1 (A1), ufl_mux2_tg_1 (A0), ufl_ebuf_1 (A) | in rise and fall |
| select_tt | tt_025C_1v80, ufleak | ufl_mux2_tg_1 (S) into ufl_ebuf_1 (A), once with A0 low and A1 high and once the other way; TE to Z | S rise and fall to each output with TE high; TE rise with Z rising and falling |
| chain_hot | ss_100C_1v60, ufleak_hot | nand3_1 (A), ufl_nand3_svt_1 (B), ufl_ebuf_1 (A) | in rise and fall |

- `make paths` writes each case's SPEF from its wire list, and OpenSTA (`sta/path.tcl`) times each run twice, with and without it. ngspice simulates each case in one session (`ufleak/decks/path.sp`), every run with the wires and without them (each resistor then 1 ohm, because a milliohm stopped ngspice with "timestep too small"). The input is the library's driver waveform at the SDC's transition, and each run starts from the DC operating point of its held levels. An enable run holds the output at the other rail through 1 kOhm, released between 0.5 and 0.75 ns of the 1 ns lead.
- Each OpenSTA path delay, input 50% to output 50%, must lie within 10% of the ngspice run of the same wiring. The wires must move ngspice's delay by more than 20%, and OpenSTA's two figures must differ by at least half of ngspice's difference, so a SPEF that OpenSTA does not read fails. A run that OpenSTA does not report, or reports as unconstrained, fails. The arrival at each stage output is reported beside ngspice's and is not gated.
- Each net that a cell drives in these cases goes to one input pin, which switches with the path, or to the SDC's 5 fF output load. Each receiving pin thus switches its cell's output, as the written capacitance assumes. OpenSTA times a path whose nets are loaded mostly by pins that do not switch longer than ngspice by more than the 10% bound, which is pessimistic for setup and optimistic for hold. No case here has such a net.
- Every arc written with a `when` carries the same string as `sdf_cond`. Without it OpenSTA writes one unconditional IOPATH per state, and a reader keeps the last one. OpenSTA writes each case's SDF with the SPEF read (`write_sdf -digits 4 -include_typ`, build/paths/CASE/CASE.opensta.sdf).
- OpenSTA 3.1.0 writes the TE to Z arc of ufl_ebuf_1 as a two-value IOPATH, while its own `read_sdf` takes a Z-to-1 arc from the fourth value and a Z-to-0 arc from the sixth, so neither enable arc would be annotated. The enable pin's IOPATH is therefore rewritten as the SDF's six values (01, 10, 0Z, Z1, 1Z, Z0) in CASE.sdf (`ufleak/sdf.py`). Z1 and Z0 are the values that OpenSTA wrote, 0Z and 1Z are the disable delays that OpenSTA reports (`report_edges`) in the same session, and 01 and 10 repeat Z1 and Z0. The data pin's IOPATH (A to Z) is left as written, because the same rewrite there would put the enable delays on the data arc.
- A fresh OpenSTA session reads CASE.sdf with no warning. Every timing edge that it reports out of every input port and instance pin, cell arcs and wires, must equal the edge from Liberty and SPEF within 1 ps, and `report_annotated_delay` must list no arc as unannotated. A count of annotated arcs alone would pass a wrong rewrite, so the edges are compared first. Then each run's path delay from the SDF must equal the Liberty one within 1 ps, and the report lists each step of each run's path from both.
- chain_hot's arcs carry no `when`, so iverilog (`-gspecify -ginterconnect`) can read its SDF, which iverilog refuses with COND in it. The annotated simulation of verilog/ must put each output edge within 1 ps of OpenSTA's. vvp's two messages about the SDF header's VOLTAGE and TEMPERATURE triples are expected, and any other SDF message fails. The models' timescale is 1 ns / 10 fs, because at 1 ps iverilog rounds every IOPATH and INTERCONNECT value and chain_hot's rise came out 1.0 ps early.
- OpenSTA adds an output pin's own capacitance to the net that it drives, rise_capacitance for a rising output and fall_capacitance for a falling one. The tables of a three-state output already hold that capacitance, because the drains on Z are in the simulated netlist, so with ufl_ebuf_1's Z capacitance written OpenSTA put select_tt up to 18.3% above ngspice. It is left out of every written library and stands in signoff/pending. signoff simulates each table entry with index_2 as the load outside the cell, so shifting the tables' loads instead would fail its arc check.
- Each case is read whole before anything runs, and a case that cannot run is refused with its file and line: a corner that conditions/corners.txt does not list, a stage off its run's path, an input transition of 0, or a bad key or value in case.toml. OpenSTA times each case with its SPEF before ngspice runs, and a `window` shorter than OpenSTA's path delay plus three output slews is refused at its line of case.toml. `make paths` first removes build/reports/paths.md and each case's folder under build/paths, so a refused run leaves nothing that reads as current.

| run (make paths at commit 125c5b0, libraries of 627b58d) | OpenSTA with SPEF | ngspice with wires | OpenSTA without | ngspice without |
|---|---|---|---|---|
| chain_tt in rise | 711.9 ps | 724.0 ps (-1.7%) | 424.0 ps | 428.9 ps (-1.1%) |
| chain_tt in fall | 586.2 ps | 605.1 ps (-3.1%) | 392.6 ps | 396.9 ps (-1.1%) |
| chain_hot in rise | 515.3 ps | 527.4 ps (-2.3%) | 320.3 ps | 325.5 ps (-1.6%) |
| chain_hot in fall | 469.6 ps | 489.8 ps (-4.1%) | 289.2 ps | 298.1 ps (-3.0%) |

In the same run the SDF of select_tt gave its two enable runs 193.9 and 76.0 ps, as Liberty with SPEF does, and its 52 edges agreed within 0.05 ps, the rounding of the SDF's four decimals. build/reports/paths.md (committed as reports/paths.md) gives every run, stage and figure.

### Mapping

`make map` maps rtl/mapped_design.v with Yosys onto each written library and proves the result equal to the RTL. abc's Liberty mappers need a buffer and a two-input gate, which the set lacks, so `abc -g` maps onto Yosys's internal gates ($_NOT_, $_NAND_, $_OAI4_, $_MUX_ and, after the `tribuf` pass, $_TBUF_), and a techmap generated from the library's `function` and `three_state` strings puts a cell in each one's place, with unused inputs tied. `tribuf` runs before `synth`, because `synth` turns a z output into plain logic with no message. A library without a gate maps onto what it has: the hot library's inverter is a NAND3 with two inputs tied high. Yosys's equiv passes prove each two-state output with the cells' functions read from the library, and iverilog simulates every input vector on verilog/ with z compared as z, which covers the three-state output. OpenSTA then times the mapped netlist. An undecided or failing proof, a gate left unmapped or a library from which nothing maps fails. rtl/README.md gives the design, the cell choice and the results.

### Energy, disable delay and capacitance against direct runs

signoff does not simulate three_state_disable arcs, and it compares capacitance and energy only within a factor of 1.35. `make check` therefore simulates each of these figures of a written library again and compares it with the library, by the interpolation STA uses:

| figure | items | bound |
|---|---|---|
| three_state_disable delay, Z leaving 0 and leaving 1 | ufl_ebuf_1 TE | 5% or 2 ps |
| rise_power and fall_power | every arc, each pin and `when` | 5% or 0.1 fJ |
| internal_power of an input toggle that leaves the output unchanged | every pin that has one | 5% or 0.1 fJ |
| rise_capacitance and fall_capacitance | every input, and Z with TE low | 5% |

- A two-index table is compared at three points: one in the last slew interval, one in the last load interval and one drawn anywhere. A one-index table is compared at two slews, one in the last interval. Each point lies 15 to 35% or 65 to 85% into its interval, so it is never an entry or a grid-cell centre, and the draw is seeded, so every run takes the same points.
- The deck (`ufleak/decks/rough.sp`) and its `meas` lines are written apart from the characterisation decks, with the same definitions: energy from VPWR and VPB over the window less each state's DC current on its side of the input's 50% point, from ops at the run's initial and final levels, and less C VDD times a rising output's own change of voltage, the disable delay from TE's 50% point until Z has moved 10% of VDD against the cell list's resistor, and capacitance as charge over swing. Each run starts from the DC operating point of its levels. An energy run's window ends after its edge where the timing deck's does, by the rule above from the kit's tables, and a disable run's is sized from the written delay and slew at the point. Where an arc takes the slowest of several side states, each is simulated and the slowest one's energy is compared.
- Z's capacitance is not written (see Timed paths), so its item compares the timing result's value.
- A disable run whose Z has not moved 10% of VDD by the window's end fails rather than giving a delay, and so does any run whose output has not settled at its rail.
- build/reports/rough.md (committed as reports/rough.md) gives the worst ratio to the bound per cell, figure and corner.
- A direct run by the same definitions would repeat a wrong one, so tests/test_second_route.py takes one point of each figure by another route. inv_8's rise energy at 100 ps and 0.1 pF is the charge from VPWR and VPB less C VDD^2, and its fall energy is the charge into VGND and VNB less the load's and the input's. A C VDD^2 taken on the wrong edge would move each by 324 fJ. Each disable table rises by 0.105 R a unit of load at the fastest slew, within 20%. Z leaves 1 later than 0 at the least load, because TE turns the PMOS enable device off through an inverter. Z's charge with TE high is more than five times its TE-low capacitance. nand3_1's written A capacitance agrees with an AC run within 10%.

### Threshold voltages

`make vt` sweeps the gate of every device flavour and size that the built cells draw in one session per process section (tt, ss and ff). nfet_01v8_lvt and pfet_01v8_lvt, which no cell draws, are swept at W 1 um and their least drawn lengths (0.15 and 0.35 um). Each sweep runs from -0.5 to 1.8 V in 2 mV steps at VDS = 50 mV and 1.8 V, at -40, 25 and 125 C. The bulk sits on a source of its own at the source potential and the current is read at the source, because near VGS = 0 the hvt device's drain current is mostly GIDL to the well (at tt, 25 C and VDS = 1.8 V, pfet_01v8_hvt at W 1 um draws 1.51 pA at its drain and 4.57 fA at its source, in a single-device op run for this paragraph). The sweeps start below 0 V because pfet_01v8_lvt at 125 C and VDS = 1.8 V already passes the constant-current level at VGS = 0.

| figure | extraction | second simulation, in `make check` | bound |
|---|---|---|---|
| VT, peak gm | tangent at the greatest gm at 50 mV, extrapolated to zero current, less VDS/2 (Jeppson, section 2.1) | an op at the peak gate voltage, tangent from the model's drain current and the terminal gm of a 1 Hz AC run | 5 mV |
| VT, constant current | gate voltage at 100 nA times W/L, interpolated in log current, never extrapolated | an op at that VT, against 100 nA times the W/L that ngspice reports for the device | 2% |
| swing | least gate step that raises the current tenfold, between 10 fA and the constant-current level | two ops one swing apart | ten times, within 20% |
| VT, beta and theta | I = beta (VGS - VT - VDS/2) VDS / (1 + theta (VGS - VT)) fitted from the peak-gm gate voltage to 1.8 V at 50 mV (Jeppson, section 2.4) | an op at VGS = 1.8 V and VDS = 50 mV | 10% |

The model's own gm (`@m[gm]`) is intrinsic. The sheet-resistance source and drain resistors of the kit's devices lie outside it, so it is 3 to 9% above the terminal gm, and a tangent drawn with it misses the sweep's by 6 to 64 mV on correct models (first `make vt` run of this tree). The AC run gives the terminal gm. BSIM4's own threshold (`@m[vth]`) is listed beside the VT as a reference only. For pfet_01v8_lvt at tt and 25 C it lies 197 mV below the peak-gm VT.

The flavour cross-check takes the cell list's `flavour_check` entry of ufl_nand3_svt_1. In state A&B&C at tt, 25 C and 1.8 V, the three pull-ups carry all of VPWR's current, so the VPWR current of ufl_nand3_svt_1 over that of its hvt twin must equal, within 5%, the ratio of the pfet_01v8 and pfet_01v8_hvt source currents at VGS = 0, VDS = 1.8 V, W 1 um and L 0.15 um. The cells are simulated by the leakage deck writer. In the first run the cells gave 61,009 and the devices 61,012. Every VT method must also order the two flavours as the leakage does. The ratio that a VT difference and one swing predict is reported beside them and gates nothing, because it misses by 37 to 3,000 times on correct models: the pfet_01v8 off current rises 164 times from VDS = 50 mV to 1.8 V, against 10 times for pfet_01v8_hvt, and no VT taken at one drain voltage describes that.

The kit-topology cells (`kit_reference = true`) are compared state by state with the kit's shipped Liberty of each checked corner (never a ccsnoise file), read in its own `leakage_power_unit`, in build/reports/kit_leakage.md (committed as reports/kit_leakage.md). Each cell is taken once a corner, from the ufleak library where the run checks it and otherwise from the first checked set that holds it. Beside each section are the single-device off currents of its flavours at the corner's process and the swept VT temperature nearest the corner's. This is a reference and not an accuracy bound, because the kit's tables come from other models than the installed ones. In the first `make check` with it, our nand3_1 read 0.65 to 2.48 times the kit's tt_025C_1v80 values (1.13 in A&B&C, where junction and GIDL current to the well carries it) and inv_8 0.46 and 2.63 times. A check that every state lies within a factor of 10 of the kit's value catches a unit or sense error in the comparison. At tt_025C_1v80 o22ai_1 misses it in two states (17.1 and 11.2 times), because the kit's o22ai_1 entries disagree with its own nand3_1 entries. At ss_100C_1v60 every state of nand3_1 lies 70 to 2,550 times below the kit's, whose ss table stands about 1,000 times above its own tt table. Both stand in signoff/pending. A check keyed there (`plan:check:kit_leakage:CELL/CORNER`) is printed as a listed miss and does not fail `make check`, and once it passes its row must go, or the check fails. A checked corner for which the kit ships no Liberty is listed under Skipped in build/reports/checks.md with that reason.

### Library sets

`conditions/libraries.toml` names the merged libraries. `ufleak` holds every built cell at every corner, and `ufleak_hot` holds the sample that `signoff/ufleak_hot.toml` signs off at ss_100C_1v60, because signoff's liberty check refuses a library holding cells its configuration does not list.

### Records of inputs

Every result under build/ and every Liberty file records what it was made from: the SHA-256 of each source (the cell's entry in the cell list, its netlist, its input probabilities, its index grid, the kit's Liberty header and model files, the library set) and of each file it read. A JSON result keeps the record under `made_from`, and a Liberty file in a comment after its first line. Before a step reads a result or a library, the record is compared with today's inputs, and so is the record of every file that it read in turn. A file that no longer matches is refused with the step to run again, for example "build/fit/tt/ufl_nand3_svt_1.json was made from another netlist ufl_nand3_svt_1 than today's; run make fit". Source code is not part of a record.

- `make lib` first removes every Liberty file under build/lib whose record no longer matches, and writes each file under a temporary name before renaming it, so an interrupted run leaves no stale or half-written library under its final name.
- `make check` fails the `record CORNER` check for a stale library and skips the checks that would read it.
- `python3 -m ufleak records --libs FILE` prints `stale = N`, which each signoff configuration bounds to 0 (the `stale_libraries` spec row), because signoff reads a library as it finds it.

### Runs and cache

Each ngspice session has its own folder under build/runs holding its deck, log and parsed result, and no rawfile. The cache (joblib under build/cache) is keyed by the SHA-256 of the deck text, of every model file the deck includes and of `ngspice --version`. Decks name no file inside the project, so a copy of the project hits the same cache. A run that fails, prints an error or misses a printed value raises an error naming the cell, state and point, and nothing of it is cached. The error quotes ngspice's first error line and the deck line it names. ngspice runs under `stdbuf -oL`, so its errors reach the log in order with the echoed markers. A run folder is emptied before each run, and a cache hit writes the deck, the cached log and the result there as a run would. A cache entry that no longer loads is dropped with a line naming the job, and the deck is run again. `UFLEAK_JOBS` sets the pool size (default: the core count).

### Code layout

The package follows the make steps. Each step's run function sits in the module of its step, with the deck templates it fills, and the command line (`ufleak/cli.py`) only dispatches. The step modules stand over shared modules that import no step, and no two modules import each other (`tests/test_layout.py`).

| module | step or part |
|---|---|
| cells | `make cells`, and the cell list, netlists, states and input probabilities that every step reads |
| leakage | `make leakage`: the leakage deck, its parser and the design runs |
| validate | `make validate` and the unseen-point check |
| fit | `make fit`, the Pareto table and the leakage written at a corner |
| timing, capacitance | `make timing`: delay, slew, energy and pin capacitance |
| refine | `make grids` |
| vt | `make vt` and its checks |
| lib | `make lib`: per-cell Liberty and the merged library sets |
| check | `make check`: the own checks, and `make paths` and `make map` |
| resimulation | the state re-simulation of a written library, with a deck and parser of its own |
| rough | energy, disable delay and capacitance against direct runs at points off the grid |
| timedpaths | `make paths`: the timed paths, their gates and report |
| pathcase, pathdeck, pathsta, spef, sdf | the case files, the chain deck, the OpenSTA runs and their reports, the SPEF writer, and the SDF rewrite, read-back and iverilog run |
| mapping | the techmap from a library, Yosys's mapping and proofs, and the exhaustive simulation |
| sweep | `python3 -m ufleak sweep` |
| verilog | `make verilog` |
| checks, kitleakage, readcheck, pending | the own checks' results, the kit leakage reference, the OpenSTA and Yosys read checks, the pending list |
| records, grids, corners | result files and their records of inputs, the committed index grids, corners and library sets |
| spice, deck, surface, liberty, kitlib, interpolate, report, paths | ngspice runs and cache, deck templates, the Box-Behnken design and its fit, Liberty writing and reading, the kit's Liberty, table lookup, plots, project paths and file writing |

## Setup and use

On a fresh machine of the project's kind (ngspice, OpenSTA `sta`, Yosys, iverilog and the sky130A kit under `$PDK_ROOT`):

    python3 -m pip install ".[test]" && make lib
    make test

`make lib` builds every corner of `conditions/corners.txt` from the committed inputs. For a first run, `make lib CORNERS=tt_025C_1v80` builds one corner. The installed package takes the current directory as the project folder, so run make or `python3 -m ufleak` there, or give the folder with `--root`. `python3 -m ufleak STEP --help` describes each step and its options.

The time of `make lib` in the runs named below, from an empty build/ folder, or for fc9323f from one that held test and refinement results but no timing of the corner:

| command | cells | 2 cores | 8 cores |
|---|---|---|---|
| `make lib CORNERS=tt_025C_1v80` | all 6 (with `make vt` for tt, ss and ff) | 1,252 s (CI on a clean clone, commit 17d20ac) | 277 s (inputs of commit fc9323f) |
| `make lib CORNERS=ss_100C_1v60` | all 6, after the tt run | not run | 514 s (commit 0c60706) |
| `make lib CORNERS=ss_100C_1v60 SETS=ufleak_hot` | the 3 of the hot sample, after the tt run | 804 s (CI on a clean clone, commit 17d20ac) | 179 s (inputs of commit fc9323f) |

The 8-core runs shared the machine with a grid refinement or test runs, so they are upper bounds. The run of 0c60706 had the decks and grids of its day, before each state's DC current was taken from an op and before the grids were refined on energy (9,252 timing transients at tt since, against 8,928). Timing takes most of each run (1,158 of the 1,252 s at tt in the CI run of 17d20ac), and these figures vary between runs on this machine.

## Sign-off

The project needs the `signoff` command, which judges the written libraries against fresh ngspice runs. CI runs `signoff run signoff/ufleak.toml` (every built cell at tt_025C_1v80) and `signoff run signoff/ufleak_hot.toml` (the hot sample of `conditions/libraries.toml` at ss_100C_1v60). signoff simulates each delay and slew table again at a grid point, between grid points and at any sharp bend, and compares the kit cells' delays and slews with the kit's own tables (median error at most 25% for plain netlists). Only a last line of SIGNOFF PASS is signed off. Anything not met or not built yet stands in `signoff/pending`, which CI prints.

The limits files in signoff/ are unchanged copies of the locked ones. Committed Liberty samples in lib/ are generated by `make lib` and compared with each fresh build by signoff's rebuilt check. The Verilog models in verilog/ are generated by `make verilog` from the tt library, and a test compares them with the generator's output from the committed sample.

## Release

A release is the merged `ufleak` library of all six cells at each corner of `conditions/corners.txt`: tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95, tt_100C_1v80, ss_n40C_1v60 and ff_100C_1v95. `make release` builds it from the committed inputs in four steps.

1. `python3 -m ufleak release --plan` reads the committed grid of every built cell at every listed corner before anything is simulated. A corner without one stops the release with the corner's name and the `make grids CORNERS=...` command that refines it, and so does a grid whose refinement stopped before its last pass or whose last check compared delay and slew but not energy. The plan prints each grid's size and its count of timing transients.
2. `make check RELEASE=1` builds every listed corner and runs the own checks at each: the state re-simulation, the unseen points, VT, the kit leakage reference, energy, disable delay and capacitance against direct runs, the mapping, and the timed paths. In a release each path case is timed at every listed corner where its library set is built, in build/paths/CASE__CORNER beside the case's own corner in build/paths/CASE.
3. `signoff run signoff/ufleak_release.toml --release` signs off the six libraries.
4. `python3 -m ufleak release` writes build/release/: lib/ with the six libraries and their VT tables, reports/ with build/reports and signoff's report.json, release.md, and SHA256SUMS listing every file. Neither a failed check nor signoff's verdict stops make before this step, which reads both. The release is cut only when build/reports/checks.md covers every listed corner with no failing row, signoff's verdict is PASS, each library is fresh by its record and is the file that signoff judged (by SHA-256), and signoff/pending holds no row. Otherwise the step lists what holds the release and exits 1, and build/release/ holds the candidate. The step refuses a `[[corner]]` whose lib is not that corner's `build/lib/ufleak__CORNER.lib`, and a corner where path cases are timed but build/reports/paths.json holds no figures of it.

signoff's arcs and reference checks cannot stand in signoff/pending. A corner whose kit median or any arc misses is named by step 4 with signoff's item and figure. It is then left out by dropping its `lib` in signoff/ufleak_release.toml and listing `ufleak_release:liberty:CORNER/present` with the measured error, which holds the release until it passes. A cell whose grid still misses after the last refinement pass is left out of its corner by `make lib` and listed as `liberty:CELL/CORNER/present`.

reports/release.md is step 4's release.md from the run it names, committed. In that run (commit fc9323f) signoff passed all six corners with `--release` (1,551 arc items, the kit median at most 19.3% at ss_100C_1v60), and every own check passed but the 11 kit leakage rows listed in signoff/pending. The release is not cut while those and the other rows stand in signoff/pending.

`make release` at fc9323f took 1,470 s on this machine's 8 cores, with the tt_025C_1v80 and ss_100C_1v60 libraries already built and nothing else running. Timing took 1,100 s of it for the 46,944 transients of the four release corners, about 0.19 core-seconds each; the six corners hold 69,774.

## Inputs

| file | contents |
|---|---|
| cells/cells.toml | per cell: netlist source, pins, function, three_state, area, kit reference, grid cell, and where needed `side_states = "split"` and the three-state disable resistor in ohms |
| cells/*.spice | subcircuits of the project's own cells |
| conditions/corners.txt | corner names, PROCESS_TEMPC_VvMM, each marked `release` where only a release or a run naming it builds it |
| conditions/state_probability.toml | per cell, each input's probability of being high, or a state table |
| conditions/libraries.toml | merged library sets, each with its cells and corners |
| cells/grids/*.json | refined index grids per cell and corner, generated by `make grids` |
| paths/CASE/ | a timed path: netlist, SDC, wire list and case.toml |
| rtl/mapped_design.v | the design that `make map` maps |

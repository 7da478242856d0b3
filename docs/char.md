# char/: characterisation to Liberty

`char/` writes `build/lib/ixsafe__CORNER.lib` for each corner of `signoff/ixsafe.limits.toml`
(tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95) and each cell of `[library] cells` in
`signoff/ixsafe.toml`. It is Tcl (tclsh 8.6) driving ngspice; `make views` copies the files to
`lib/`, which signoff's rebuilt check compares with `build/lib` (1% or 0.5 ps).

## How to run it

    make lib                                        # = tclsh char/char.tcl
    tclsh char/char.tcl [--corners tt_025C_1v80,...] [--cells ixsafe__dlhr_1,...] [--jobs N]

Run from the project's root. Workers: `--jobs N`, else `$IXSAFE_CHAR_JOBS`, else `nproc`.
`make build` makes the Liberty too (and `char/specify.tcl` reads the tt file for the models).

Cells with no layout yet (now ixsafe__clkmux2gf_1, kind clkmux, char/clkmux.tcl):

    make schematic-lib                              # = tclsh char/char.tcl --schematic --cells ixsafe__clkmux2gf_1

reads each cell's CDL (its M lines as X lines, written to build/schematic/CELL.spice), takes the
corners of signoff/clkmux_schematic.toml, and writes build/lib/schematic/ixsafe__CORNER.lib, which
is copied into lib/schematic/ (no target does that). Its jobs: A0-to-X and A1-to-X delays with that side
enabled, RESET_B's clear arc, setup and hold of S and recovery and removal of RESET_B against
each clock (judged on the synchronisers s0 and s1), inputs and leakage. One run of the three
corners took 66.1 CPU minutes (39 jobs, 4 workers, 16.8 minutes, 2026-12-20), so CI takes the
committed files (docs/reports/clkmux.md).

## What it does

Three stages, each printing its CPU minutes (its own and its children's, from /proc/self/stat):

1. **extract**: `signoff extract signoff/ixsafe.toml CELL` for each cell, giving
   `build/extracted/CELL.spice`, the netlist that signoff's own checks simulate (never the CDL).
2. **simulate**: one job a cell, corner and kind of entry, each one ngspice session in its own
   folder `build/char/CORNER/CELL/JOB/` (deck.sp, .spiceinit, session.log, worker.log,
   result.tcl), listed one a line in `build/char/jobs.txt`. One worker pool (`char/pool.tcl`)
   shared by all corners runs the list, one process and one ngspice thread a worker
   (`num_threads=1`, `OMP_NUM_THREADS=1`). Each session loads the kit's combined models once
   (`libs.tech/combined/sky130.lib.spice`, section tt, ss or ff, at the corner's vdd and
   temperature) and is then driven through a pipe (`ngspice -p`): for each point `alter` of the
   PWL sources and the load, `tran`, `meas` (`char/session.tcl`). The jobs of a latch
   (`char/jobs.tcl`):
   - `delay_D`, `delay_GATE`: 7x7 cell_rise/fall and rise/fall_transition on the kit's index
     (slew 0.01 to 1.5 ns, load 0.0005 to 0.16022 pF), and Q's internal energy on the same grid;
     one tran a point, Q rising then falling. D->Q with GATE high; GATE->Q rising with D opposite
     to Q.
   - `setup_D`, `hold_D`: setup_falling and hold_falling of D, 3x3 (GATE slew by D slew, 0.01,
     0.5, 1.5 ns), rise and fall, at load 0.0005 pF, each by bisection of 8 steps between ends
     set from the undisturbed D->Q delay d0 (+-(2 d0 + both ramps), doubled up to three times
     until they bracket: ch::widen); both ends are simulated first and must pass and fail, once
     (the bisection does not run again the two ends that ch::widen has just run; this left the
     Liberty of all three corners the same to the byte and took char/'s simulate stage from 16.3
     CPU minutes, `make build` in /work/main ending 09:41, to 12.0, `make lib` there ending 10:58, both
     on 2026-12-20). Setup: the earliest D edge before GATE falls at which Q's
     delay has pushed out by at most 10% and Q ends right. Hold: the earliest D edge after GATE
     falls at which Q holds and moves by at most 10% of the swing.
   - `pulse_GATE`: min_pulse_width of GATE high at each slew, the worst of writing 0 and 1, each
     by 8 bisection steps between 0 and 2 d0 + ramp: the shortest pulse whose write reaches Q
     with at most 10% push-out. All constraints are the passing end of the last bracket.
   - `inputs`: capacitance of D and GATE (charge over swing at a 50 ps slew, edges that switch Q
     and edges that don't, rise, fall and mean) and their internal energy at the 7 slews (supply
     energy of edges that switch no output: D with GATE low, GATE with D equal to Q).
   - `leakage`: DC power in the six states of D, GATE, Q that the kit lists for dlxtp_1, one copy
     of the cell a state with its labelled inner nodes set by `.nodeset`, at gmin 1e-15;
     cell_leakage_power is their mean.

   Input edges are straight ramps whose 20-80% time is the slew (0-100% = slew / 0.6), as
   signoff's default driver. Delays are 50% to 50%, slews 20% to 80% of the output. Output
   energy = supply energy of the edge less 1/2 C V^2 of the load (so rise plus fall is the
   supply's less C V^2, as signoff's energy item takes it). Supply and input charges come from a
   sense integrator on each source (1 F fed the source's current), which ngspice integrates as
   it integrates the cell: a meas INTEG of the sampled current was up to 2% low on the test's
   stand-in. Time step: ngspice's own by truncation error (gear, trtol 0.15, reltol 1e-3), at
   most 50 ps. At the four corner points of the D->Q and GATE->Q tables (tt; a run of
   `jobs::delay` with the step bounded by 50 ps and by 1 ps, 2026-12-19), 50 ps moved delays by
   under 0.4 ps, slews by under 1.8 ps (0.5%) and energies by under 0.07%.
3. **write**: reads each job's session.log (it must be there, not empty, without an error line)
   and result, and writes the Liberty (`char/liberty.tcl`): the kit's units (ns, pF, V, mA, nW;
   energy in pJ) and thresholds, header and templates, `latch ("IQ","IQ_N")`, Q's function, the
   area from FIXED_BBOX of the layout. No date: two runs give the same bytes. The header comment
   names the command and that char/ wrote it. A figure that is not a finite number, a table whose
   rows and values do not match its index lists, or a latch without each of its six leakage
   states once stops the writer with the cell and corner named, and no file is written (since
   issue 11; tests/test_char_liberty_writer.py). From the results of a run of char/ on
   2026-12-20 (build/char/*/result.tcl), the writer with these checks gave the same bytes at all
   three corners as lib/.

A failure stops the run with a message that names the job: an ngspice error line, a failed,
missing or NaN measure, ngspice ending in a batch, Q not at its rails where a table point
measures it, Q crossing half the swing twice, a bisection end that does not pass or fail as it
should, a figure outside its sane range (`ch::RANGE` in `char/measure.tcl`), or a missing or
empty log or result. A failed job stops the pool from starting others.

## Tests

`make test` runs `tests/test_char_*.py` (tclsh on char/'s procs, inputs in `tests/cases/char/`,
about 3 s): the bisection's step count and ends, each bound just inside and just past, the worst
of unequal values in every order, ramps, garbled, failed, NaN, missing and empty ngspice output,
real ngspice sessions on a small RC deck, the pool stopping on a failed job, the Liberty's units,
and the delay job run on a stand-in cell (tests/cases/char/standin.spice) against a hand
calculation: internal energy +1/2 C V^2 for Q rising and -1/2 C V^2 for Q falling within 1%, and
delay and slew within 1% of the first-order response, at all 49 points.

## Measured run

`make lib` (= `tclsh char/char.tcl`, all three corners, one cell), 2026-12-19 23:19 UTC, on this
machine: 8 cores (`nproc`), Intel Xeon @ 2.00 GHz, 8 workers:

| stage | CPU minutes | wall minutes |
|---|---|---|
| extract | 0.07 | 0.05 |
| simulate (21 sessions) | 13.10 | 1.76 |
| write | 0.03 | 0.03 |
| whole (`/usr/bin/time` on `make lib`) | 13.21 | 1.85 |

Per session (CPU seconds, from each worker.log, tt / ss / ff): setup_D 65 / 65 / 69, hold_D
62 / 62 / 61, delay_GATE 44 / 43 / 38, pulse_GATE 38 / 30 / 40, delay_D 31 / 30 / 28, inputs
15 / 19 / 17, leakage 10 / 10 / 10 (of which about 8 s is loading the models). The budget
(architecture, section 9) is 30 CPU minutes. On a 2-core machine the same run would take about
7 minutes of wall time (not measured). Two earlier runs of the same day and machine
(`tclsh char/char.tcl` at 23:12 and `make lib` at 23:14 UTC, 13.49 and 13.60 CPU minutes to
simulate, before changes to char/ that touched no figure) gave byte-identical files.

With the files of the 23:14 run copied to `lib/`, `signoff run signoff/ixsafe.toml --only
logic,liberty,arcs,rebuilt -v` (same day, same machine) gave:

- **arcs**: all 65 items of the three corners passed: per corner, delay and slew of D->Q and
  GATE->Q rise and fall at one grid point each (table against ngspice within 0.7%), setup and hold
  rise and fall and the pulse width at one point each (the cell works at the table's value plus
  signoff's margin and is disturbed 30% short of it), capacitance of D and GATE, energy of D, GATE and Q, leakage in three states and
  the mean. The one failing item was `pending/*`: the row `ixsafe:arcs` of signoff/pending, under
  which nothing fails now.
- **logic**: the circuit, Liberty and Verilog agreed in 18 steps at each corner; again only the stale
  pending row `ixsafe:logic` failed.
- **liberty**: OpenSTA and Yosys read all three files without a complaint; conditions, pins, area
  (32.531 um2 against the LEF), senses and completeness passed. `ixsafe__dlhr_1/specify` failed
  ((D => Q) and (GATE => Q) have no delay in Verilog): the model's specify block, which
  char/specify.tcl fills from the tt file, was not there yet.
- **rebuilt**: the three Liberty files and the LEF equal the built ones; the Verilog pair could not
  run, as build/verilog/*.v was not built.

# CI minutes on 2 and 8 cores, and what each later cell may spend

Issue 10, item 4 (design review, R12; review of the next issues, T3). CI is `.ci/run`: it installs
what it uses, runs the own tests, builds every view and the routed block, and runs
`signoff run signoff/ixsafe.toml` whole. Each stage runs under its own time-out (an overrun
fails) and prints its wall and CPU minutes (user and system of the stage and its children, from
GNU time; the apt step from bash's time); the script ends with its total wall time. Every run
below is a clean clone (`git clone`) with an empty HOME, `HOME=$(mktemp -d) bash .ci/run`; the
2-core runs under `taskset -c 0,1` (nproc then says 2, and char/, the flow and signoff size
their pools by it).

## Runs

| run | commit | cores | date (UTC) | result |
|-----|--------|-------|------------|--------|
| C8a | 979e7d1 (before this issue) | 8 | 2026-12-20, 08:12 to 08:39 | passed, about 26 minutes |
| C2B | e7044ab (before this issue) | 2 (`taskset -c 0,1`; the other 6 cores ran other work) | 2026-12-20, 09:41 to 10:22 | **failed**: the sign-off stage ran over its 27-minute time-out, in the faults check |
| C2A | 0625272 (qcrit in two parts, the fault on the vdd part, kit bench) | 2 (as C2B) | 2026-12-20, 10:23 to 10:53 | passed, 29 min 20 s |
| C2F | e285e82 (C2A, and characterisation beside the block's flow) | 2 (as C2B) | 2026-12-20, 10:55 to 11:19 | passed, 24 min 31 s |
| C8F | c9d60e1 (C2F, and char/'s bisection without its ends run twice) | 8 | 2026-12-20, 11:21 to 11:34 | passed, 12 min 41 s |
| C2G | c9d60e1 | 2 (as C2B) | 2026-12-20, 11:38 to 12:02 | passed, 23 min 48 s |
| C8G | 926f1cc (C8F, and issue 11: the flow's share is the Makefile's default, block/config.mk stops on a missing view, char/liberty.tcl checks what it writes) | 8 | 2026-12-20, 12:03 to 12:15 | passed, 12 min 7 s |
| C2H | 926f1cc | 2 (as C2B) | 2026-12-20, 12:17 to 12:40 | passed, 23 min 22 s |
| C8H | 9d3fc02 (926f1cc, with comments of test inputs and docs reworded) | 8 | 2026-12-20, 12:46 to 12:59 | passed, 12 min 52 s: apt 0.08, install 0.06 / 0.05, tests 0.35 / 0.33, views+block 5.30 / 21.97, sign-off 7.06 / 25.81 (wall / CPU minutes) |
| C8Z | 1606550 (one Liberty reader and one port check for both benches) | 8 | 2026-12-20, from 13:04 | passed, 13 min 0 s: tests 0.33 / 0.32, views+block 5.03 / 21.56, sign-off 7.50 / 28.56; a 2-core run started with it stopped at once in its apt step (exit 100, which apt-get gives while another holds its lock), and its log was not kept |
| C2Z | 1606550 | 2 (`taskset -c 0,1`, the other cores idle) | 2026-12-20, from 13:21 | passed, 20 min 20 s: tests 0.31 / 0.31, views+block 7.95 / 15.82, sign-off 11.94 / 22.09 |
| C8J | a85515f (issue 12: ixsafe__clkmux2gf_1 on its schematic; the sign-off stage runs `make` and `make schematic` side by side) | 8 (run P3 of docs/reports/clkmux.md used 3 to 5 of them for its first 21 minutes) | 2026-12-20, 16:20 to 16:46 | passed, 25 min 41 s: apt 0.08, install 0.05 / 0.03, tests 1.51 / 1.33, views+block 5.30 / 16.98, sign-off 18.73 / 56.81 (wall / CPU minutes); `signoff run signoff/ixsafe.toml` SIGNOFF OPEN, `signoff run signoff/clkmux_schematic.toml` SIGNOFF PASS (its glitch bench at ss: 16.5 minutes of one thread) |
| C2J | 8eb1d74 (C8J's code, with one reader of signoff's bench environment and of char/'s input windows, and the docs) | 2 (`taskset -c 0,1`, the other cores idle) | 2026-12-20, 16:48 to 17:21 | passed, 32 min 23 s: apt 0.05, install 0.05 / 0.05, tests 1.35 / 1.35, views+block 7.73 / 15.36, sign-off 23.18 / 43.50 (wall / CPU minutes); signoff/ixsafe.toml SIGNOFF OPEN, signoff/clkmux_schematic.toml SIGNOFF PASS (its glitch bench at ss: 23.1 minutes of one thread, sharing the two cores) |
| C8K | d32ad79 (C2J's code; docs) | 8 (the machine idle) | 2026-12-20, 17:26 to 17:45 | passed, 18 min 41 s: tests 1.13 / 1.12, views+block 3.60 / 14.41, sign-off 13.87 / 41.96 (wall / CPU minutes); signoff/ixsafe.toml SIGNOFF OPEN, signoff/clkmux_schematic.toml SIGNOFF PASS |
| C8N | f6d21f9 (issue 24: documents only) | 8 (the machine idle) | 2026-12-21, 05:10 to 05:12 | **failed** in the tests stage, 1 min 25 s: with no TERM, ngspice's readline echoed a command wider than 80 columns behind a carriage return, and tests/test_qcrit_sim.py read the error message of a deck with a missing include only up to it |
| C8P | a5172a3 (C8N's code, and ngspice started with COLUMNS=100000 by char/session.tcl) | 8 (the machine idle) | 2026-12-21, 05:27 to 05:49 | passed, 21 min 52 s: apt 0.08, install 0.04 / 0.04, tests 1.53 / 1.52, views+block 4.30 / 18.61, sign-off 15.90 / 48.46 (wall / CPU minutes); signoff/ixsafe.toml SIGNOFF OPEN, signoff/clkmux_schematic.toml SIGNOFF PASS |

Wall / CPU minutes per stage:

| stage | C8a (8 cores) | C2B (2 cores) | C2A (2 cores) | C2F (2 cores) | C8F (8 cores) | C2G (2 cores) | C8G (8 cores) | C2H (2 cores) |
|-------|---------------|---------------|---------------|---------------|---------------|---------------|---------------|---------------|
| apt | not timed | not timed | 0.08 / 0.08 | 0.07 / 0.07 | 0.07 / 0.07 | 0.05 / 0.05 | 0.08 / 0.08 | 0.07 / 0.07 |
| install | not printed | 0.09 / 0.08 | 0.04 / 0.04 | 0.04 / 0.04 | 0.04 / 0.04 | 0.04 / 0.03 | 0.06 / 0.05 | 0.04 / 0.04 |
| tests | 0.23 / 0.23 | 0.23 / 0.22 | 0.26 / 0.25 | 0.23 / 0.23 | 0.23 / 0.23 | 0.25 / 0.25 | 0.33 / 0.31 | 0.31 / 0.30 |
| views (char/ inside) | 2.39 / 15.18 | 7.56 / 14.79 | 7.89 / 15.44 | | | | | |
| block | 4.53 / 6.40 | 5.58 / 6.66 | 5.47 / 6.53 | | | | | |
| views+block (side by side) | | | | 10.00 / 19.85 | 4.48 / 17.98 | 10.47 / 20.68 | 4.69 / 20.27 | 9.71 / 19.18 |
| signoff | 17.79 / 46.78 | over 27 (time-out) / 19.18 counted | 15.60 / 29.53 | 14.16 / 26.80 | 7.86 / 29.36 | 12.98 / 24.45 | 6.93 / 25.70 | 13.23 / 24.23 |
| total wall | about 26 | over 41 (stopped) | 29.3 | 24.5 | 12.7 | 23.8 | 12.1 | 23.4 |

C2B's CPU figure for the sign-off stage counts only what had ended when the time-out killed it.
In C8a the planted fault's qcrit rerun took 720 s of the sign-off; in C2A the faults check took
200 s, and in run S3 of docs/reports/qcrit.md (6 cores) 118 s.

## What made it fit

- **The planted fault reruns only what its row needs.** The qcrit bench is two [[bench]] entries:
  qcrit (the locked rows' storage-node searches at both supplies, and every node at 0.5 V) and
  qcrit_vdd (every node at the corner's vdd). The restorer fault fails at vdd, and now names the
  row dlhr_margin_all_1v8 of qcrit_vdd, so its rerun leaves out every 0.5 V search: 1.6 to 1.9
  minutes a corner of one ngspice thread (S3), against 5 to 10 for the whole bench. No check or
  fault was dropped: the fault is planted as before and caught (0.487 against at least 1).
- **Searches start from a guess** (qc::search): a strike at fo4 or fo4st from the bracket found at
  fo0, a strike with D equal from the one with D opposite, ending as narrow as before. That took
  back the minute a corner that the higher top charge at vdd added (docs/reports/qcrit.md, "Time,
  issue 10").
- **Characterisation and the block's flow side by side** (C2F): the block takes the committed tt
  Liberty (which signoff's rebuilt check holds equal to the fresh one), so it no longer waits for
  char/; `make -j2 build block` runs both, char/ with a worker a core and the flow with half the
  cores for its threaded steps. Most of the flow runs one thread (C2A's block stage: 6.5 CPU
  minutes in 5.5 wall on 2 cores), so char/'s workers fill the other core. The two stages took
  13.36 wall minutes apart on 2 cores (C2A) and 10.00 side by side (C2F); on 8, 6.92 (C8a) and
  4.48 (C8F).
- **char/'s constraint searches run each bracket end once** (C8F, C2G): the same Liberty to the
  byte, and char/'s simulate stage from 16.3 to 12.0 CPU minutes in two `make` runs of
  2026-12-20 (docs/char.md); 12.45 in C8F.
- Two cores give about 1.9 CPU minutes a wall minute in the stages that run pools (views 1.96,
  signoff 1.89 in C2A).

Since issue 11 the flow's share is the Makefile's default (FLOW_CORES, half the cores rounded
up), so .ci/run no longer passes it; C2F, C8F and C2G passed it on the command line with the same
value.

## Time-outs

apt 5, install 3, tools 1, tests 4, views+block 12, sign-off 34: 59 minutes (issue 12; before it
tests 5, views+block 18, sign-off 27). The apt and install steps took under a tenth of a minute
here; their time-outs are for a slow mirror.

## Issue 12: the schematic probe of ixsafe__clkmux2gf_1

The sign-off stage runs `make` (signoff/ixsafe.toml, as before) and `make schematic`
(signoff/clkmux_schematic.toml: liberty, logic and arcs of the cell on its CDL at three corners,
the model's [[rebuilt]] pair, the constraint bench at three corners and the glitch bench at ss)
side by side; its CPU went from 28.56 minutes (C8Z) to 56.81 (C8J) on 8 cores, and from 22.09
(C2Z) to 43.50 (C2J) on 2, so the probe adds about 21 to 28 CPU minutes: the glitch bench at ss 16.5 minutes of one thread (its figures equal those of run P3
at ss to the digit), logic and arcs on the schematic about 8, the constraints about 1.5. Its
Liberty is not remade in CI (char/ on the schematic: 66.1 CPU minutes, docs/reports/clkmux.md);
the glitch bench's other corners take 21 minutes of one thread each and run at release
(signoff/clkmux_schematic_release.toml, on signoff/pending). The tests stage grew from 0.31 to
1.33 CPU minutes (518 tests against 256: the clock mux's pulse, bench, constraint, char/, model
and kit tests). On 2 cores C2J took 32 min 23 s of the 60; the sign-off stage 23.18 of its 34
minutes, views+block 7.73 of 12, tests 1.35 of 4.

The clock mux spends more than its share below (23 CPU minutes, characterisation and faults
included): part 1 alone adds about 21 to 28 in CI with no characterisation in CI and no fault;
part 2 adds characterisation on the extraction and the two faults. On 2 cores that leaves about
27 wall minutes of the hour (C2J) for part 2 and the cells after it, so part 2 must make
something cheaper (the glitch bench's 25 ps step is most of it) or move more to the release
configuration, and say which.

## What each later cell may spend

On 2 cores CI has 60 minutes; C2G used 23.8 (C2H, of the last code commit, 23.4), so about 36 wall minutes, some 68 CPU minutes at the
1.9 CPU minutes a wall minute that two cores give, are left for the cells still to come
(signoff/pending lists them). Within the stage time-outs, views+block has 7.5 minutes of room
(10.47 of 18) and sign-off 14 (12.98 of 27). Shares, in CPU minutes on the CI machine,
characterisation at the three corners included:

| cell | characterisation | own benches (all corners) | planted faults | in all |
|------|------------------|---------------------------|----------------|--------|
| ixsafe__dlhr_1 (now: C8F, C2G, S3) | 12.5 (14.6 on 2 cores beside the flow) | 21.5 (qcrit 16.4, qcrit_vdd 5.7, kit 1.2) | 5.3 | about 40 |
| ixsafe__clkmux2gf_1 | 10 | 10 (clkmux_glitch, its kit comparison) | 3 (two faults, each rerunning its one row or check) | 23 |
| ixsafe__clkdiv2_1 | 7 | 2 | 1 | 10 |
| ixsafe__dly4_1 | 3 | 2 (delay bench) | 0 | 5 |
| ixsafe__dlsc_1, ixsafe__celem2_1, ixsafe__dly8_1 | 4 each | 2 each | 0 | 18 |
| drive-2 versions (2) | 3 each | 1 each | 0 | 8 |
| in all, later cells | | | | 64 |

That fills the 2-core hour, with a few minutes for the time the stages do not overlap. A cell that
needs more makes something cheaper first, or moves a corner or study to a second configuration
run at release, named on the pending list (architecture, section 9); the later cells of the
request (double- and triple-node-upset latches, dividers by 3 and 4, the near-threshold corners)
do not fit in this hour and will need that second configuration. Each cell's issue times .ci/run
on 2 cores before it closes.

## Not done

- Only one 2-core machine kind was timed, by `taskset` on an 8-core machine whose other cores ran
  other work (a full `make`, qcrit runs and this issue's other runs); memory and cache were shared.
- char/'s setup and hold searches ran both ends of each bracket twice, once while widening and
  once at the start of the bisection; since commit 882a139 they run them once (same Liberty to
  the byte; the simulate stage from 16.3 to 12.0 CPU minutes, docs/char.md). Nothing else in
  char/ was made cheaper.

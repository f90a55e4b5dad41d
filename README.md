# shale-stack

shale-stack sizes a double-stacked Class-E driver and proves the sizing on `stack_pa`, an IHP SG13G2 block that drives 50 ohm at 45 GHz from 1.5 V. Two npn13G2 arrays are stacked between the output and ground. Q1 is driven at its bases, and Q2 is switched through the divider of its base-emitter capacitance and CB, so both halves of the stack turn on and off together and each sees about half of the Class-E peak.

The Python package `shale_stack` reads the committed design file `design/stack_pa.toml` and draws every view from it: the netlist, the layout from the kit's SG13_dev PCells, and the LEF abstract. The first cell drawn is `hbt_stack`, the Q1/Q2 core with its input caps, CB, C12, CMID, ballasts and the Q2 base divider. Its layout is described in `doc/layout.md`, and the design review findings and their cover are in `doc/design_review.rst`.

## Set-up

The machine needs:

- the IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` must be set),
- `python3` 3.11 or later with the `venv` module,
- the sign-off command `signoff` on `PATH`. The project needs it and does not ship it.
- `ngspice` on `PATH`, and `pdftotext` (Debian package poppler-utils), with which the large-signal bench reads BVCBO from the kit's process specification.

```
make block      # install the package into .venv and emit every view into build/
make test       # print the open items, run pytest, then signoff run signoff/stack_pa.toml
make switch     # renew the committed switch figures and drift study
make size       # the solver's proposal, into build/size/stack_pa.toml
make sweep      # renew the committed sweep plot doc/sweep.png and its data doc/sweep.csv
```

| target | time on this machine (8 cores) |
| --- | --- |
| `make block` | 26 s in a new clone, packages downloaded included, most of it pip |
| `make test` | 7.1 min, of which pytest takes 3.5 min and signoff 3.6 min (the spec check, 209 s, is the large_signal and step_check benches) |
| `make switch` | 24 s |
| `make size` | 1.4 s |
| `make sweep` | 3 s |
| `make emit`, `make lef` | 1.5 s |

The times of `make block` and `make test` come from one run of `.ci/run` in a new clone of commit 3a47239, and the others from single runs at commit deec21b. On two cores (`taskset -c 0,1`, commit 6bb2126) `make test` took 12.3 min and the spec check 468 s, against 164 s before step_check was added (`doc/large_signal.md`, `doc/step_check.md`). In the two-core `.ci/run` of commit f29e572, with the seeded runs and `small_signal` added, `make test` took 554 s, pytest 156 s and the spec check 385 s, of which `small_signal` was one ngspice run of 0.6 s a corner.

`make block` only emits. It never re-sizes, so it leaves `design/stack_pa.toml` as committed. pip is given a copy of the sources to build from, so it leaves no setuptools output (`build/lib`, `build/bdist.*`) beside the views and no `*.egg-info` folder in the tree. `make lef` copies a fresh abstract over the committed `lef/hbt_stack.lef`, which signoff compares with the built one. The last line that `make test` prints is signoff's verdict.

After `make block` the command `shale-stack` lives in `.venv/bin`. Run it as `.venv/bin/shale-stack`, or put it on `PATH` for the shell with `source .venv/bin/activate`. The make targets call it themselves. `make size` ends with an error from make whenever the proposal misses a predicted row, which the committed design does (see `doc/size.md`).

## The tool

```
shale-stack emit --design design/stack_pa.toml --out build --views spice,gds,lef
```

`emit` writes `build/spice/hbt_stack.spice`, `build/gds/hbt_stack.gds` and `build/lef/hbt_stack.lef`. Every view is built in a scratch folder inside `--out` first, and the files it replaces are kept there until every view has been moved into place. A bad design file or argument, and an output folder that is a file or cannot be written, give one line on stderr and exit status 2. The previous build then stays as it was, also when a move fails halfway. Ctrl-C, SIGTERM or SIGHUP stop a run before anything is moved into place (exit status 128 plus the signal number). One that comes during the moves waits until they are done, and then ends the run with the same status and a line that says every view was moved into place. Each run gives the kit's PCell library a temporary folder of its own, so emits can run side by side. `shale-stack --help` lists the commands, `shale-stack emit --help` gives each option with its default, and `--version` prints the version.

```
shale-stack switch --cell npn13g2 --nx 1,4,10 --json design/switch_npn13g2.json \
    --drift --csv design/drift_npn13g2.csv --plot doc/drift_npn13g2.png
```

`switch` runs ngspice (which must be on `PATH`) on the kit's npn13G2 at cornerHBT typ, bcs and wcs, one deck and one thread per corner, and prints rON, COFF, CBE, CBC and omega_switch per emitter with the run conditions and the Class-E efficiency limits at 45 GHz. `--drift` adds the drift of |h21| of a Q1/Q2 pair at constant collector current from 25 C to 75 C against the quiescent current per emitter. The committed figures and their reading are in `doc/switch.md`. Every run makes a new folder `switch-*` under `--work` (default `build/switch`) with a folder for each deck, and keeps it, so the folders add up until `make clean`. A bad argument, an output that cannot be written, and an ngspice run that fails or prints a missing, garbled or implausible figure give one line on stderr and exit status 2, and no output file is written or changed. The outputs are written together at the end, all or none. Ctrl-C, SIGTERM or SIGHUP end the ngspice runs and the command (exit status 128 plus the signal number) without writing any output. One that comes while the outputs are written waits until all of them are in place, and then ends the run in the same way with a line that says so. `size` and `sweep` do the same with their outputs.

A stop while the tool is still loading (its first 0.2 s or so, most of it KLayout) is one line on stderr with exit status 128 plus the signal number. In the first few tens of milliseconds, before Python runs any code of the tool, Ctrl-C can still end in a Python traceback. A reader of the output that goes away, as `| head` can, ends the run with status 141 and writes nothing that was not yet written.

The corners of `switch` are the kit's cornerHBT corners, each run at the temperature of the specification corner that uses it. `size` adds the two crossed corners of the plan, where cap_cmim and the HBTs move apart.

| corner of the specification | cornerHBT corner of `switch` | cap_cmim corner | temperature |
| --- | --- | --- | --- |
| tt | typ | typ | 27 C |
| slow_hot | wcs | wcs | 75 C |
| fast_cold | bcs | bcs | 25 C |
| cap_wcs_hbt_bcs (own corner) | bcs | wcs | 25 C |
| cap_bcs_hbt_wcs (own corner) | wcs | bcs | 75 C |

```
shale-stack size --f0 45e9 --vcc 1.5 --stack 2 --rload auto --out build/size/stack_pa.toml
shale-stack sweep --rload 5:40:0.5 --out doc
```

`size` reads the committed switch figures, the drift study and the limits of the specification, and solves the stack at one load R at the stack (`--rload OHMS`, 0.5 to 50 ohm) or at the R of highest predicted PAE among those that give 1 dB of Pout over the pout_sat limit (`--rload auto`, which weighs every load from 1 to 50 ohm in steps of 0.1 ohm). It prints the Class-E frequency limit of the stack and of one switch at every corner, the current per emitter against ICMAX, the excess shunt capacitance and the DC-feed inductor that tunes it out, the off-state divider, the design as drawn (counts, cap_cmim and rppd sizes, bias voltages), the lumped networks, the chain from the supply to the 50 ohm load side by side with chi and with a collector efficiency of 1 - 1.365 rON/R, and the margin against every limit that it predicts. The drive is set by a gain of 8.7 dB that was measured on the landed core by the size study, not predicted (`--gain` sets another). A row that misses is marked FAIL, the last line names every missed row, and the command exits with status 1. `--out` then still writes the proposal as a design file, with the missed rows in its header, and never into the `design/` folder of a project, whatever the working folder and through links too. `--stack 1` solves a plain Class-E stage for comparison.

`sweep` runs the same solver over a range of R and writes `sweep.png` (efficiency and PAE against R with the Q1 emitter count on a second axis and both limits drawn, and Pout below) and `sweep.csv` into `--out`. The range START:STOP:STEP runs from START in steps of STEP up to STOP, which is in the range only where a step lands on it, so `5:40:3` ends at 38 ohm. The printed table begins with the loads it holds and marks each load with 1 dB of Pout margin.

Both commands give one line on stderr and exit status 2, and write nothing, for a bad argument, a range that is not START:STOP:STEP with STOP not under START and a positive step, a range of fewer than two loads, a missing or garbled input file, switch figures taken at another frequency than `--f0`, a drift row whose drift disagrees with its own gain columns by more than 0.001 dB, and a target that nothing meets. The method, its assumptions and the committed results are in `doc/size.md`.

## Benches

`emit` also writes `build/spice/stack_pa.spice`, the schematic of the block, which holds `hbt_stack` and the half-harmonic trap capacitor (`doc/stack_pa.md`). signoff simulates it in the benches that `signoff/stack_pa.toml` lists. The bench inductors are the project's own lumped model, `models/inductor_q15.lib` (Q = 15 at 45 GHz with its DC resistance inside), which signoff includes in every run.

The benches need the project's environment, because they import numpy and matplotlib. signoff starts them as `python3 -m shale_stack.measure ...`, which must find the environment's python first on PATH, as `make test` and `make sim` arrange:

```
make sim BENCH=large_signal CORNER=tt                    # one bench at one corner
make sim BENCH="large_signal step_check" CORNER=slow_hot # step_check needs large_signal
make sim BENCH=small_signal CORNER=fast_cold             # drift and stability, 1 s a corner
```

`make sim` runs `signoff sim signoff/stack_pa.toml BENCH --corner CORNER --schematic`, which prints what the benches print and writes each run into `build/signoff/stack_pa.sim.BENCHES/spec/BENCH/CORNER/` (`stack_pa.sim.large_signal+step_check` for the second line). signoff exits 1 while a row misses, as pout_sat and vce_ratio of the committed design do on the schematic, and make then reports an error. A bench command that is started from another shell must run inside the environment (`source .venv/bin/activate`). A python without numpy or matplotlib stops either command before any simulation, with one line that says so (step_check draws nothing, but it waits for large_signal, which does).

The commands can also run on their own, from the project's root:

```
python3 -m shale_stack.measure large_signal --out DIR --header FILE --netlist FILE \
    --drives 5,7 --periods 1000 --keep
python3 -m shale_stack.measure step_check --out DIR --sweep LARGE_SIGNAL_DIR \
    --header FILE --netlist FILE
python3 -m shale_stack.measure small_signal --out DIR --header FILE --netlist FILE
```

| option | what it must be |
| --- | --- |
| `--out` | the run folder, made if it does not exist. Runs started on their own share the cores only with runs in the same `--out`. |
| `--header` | the corner's `.lib` lines of cornerHBT.lib, cornerCAP.lib and cornerRES.lib, one `.temp`, `.param vdd` and `.param vdd_lv`, and an `.include` of `models/inductor_q15.lib`. The `header.spice` of any signoff run folder holds all of them. |
| `--netlist` | both cells, `hbt_stack` and `stack_pa`, such as the `cells.spice` of a signoff run folder, or `build/spice/hbt_stack.spice` and `build/spice/stack_pa.spice` joined. |
| `--corner` | a corner of the specification (tt, slow_hot or fast_cold). It labels the figures and the picture, and it must be the corner that the header sets up. Left out, it is taken from the header. |
| `--drives` | `large_signal` only: available powers from -5 to 23 dBm, the drive plan's range, at most to 0.1 dB, none twice, in place of the two-pass sweep (`--drives=-5,3` where the first is negative). |
| `--periods` | `large_signal` and `step_check`: periods to the first checkpoint, from 80 to 1000 in whole groups of 10 (default 200, and 100 for `step_check`). A run that has not settled by 8 x `--periods` fails. |
| `--steps` | `large_signal` and `step_check`: the largest time step as a fraction of the period, from 1 to 3200 (default 200, and 1600 for `step_check`). A run may hold at most 3,200,000 time points, 8 x `--periods` x `--steps`, which is about 1 GB in ngspice. |
| `--keep` | `large_signal` with `--drives`: keeps the waveforms of every checkpoint (`waveN.raw`), about 60 MB a drive at 1000 periods (62 MiB for one drive at slow_hot, +5 dBm, in a run of commit b9537ef). |
| `--sweep` | `step_check` only: the run folder of a finished `large_signal` at the same corner, which must exist and must not be the run folder itself. |

`large_signal` runs `benches/large_signal.cir` once for each input power, side by side, with one thread and one folder each, and prints its figures as `name = number`. It finds each corner's peak PAE in two passes and judges every run for settling and for its DC power, as `doc/large_signal.md` says. Under signoff it takes the run folder, the corner's models and the cells from signoff's variables, and the runs of all corners share the cores through one lock file a core. It also writes `waves_CORNER.png`, the waveforms of its run of peak PAE. At the drives of peak PAE and of the largest Pout it then runs `benches/sub_harmonic.cir`, which seeds the settled stage with a burst of f0/2 and follows the f0/2 level in the load, and writes the two runs into `seeds.csv` and `seed_CORNER.png`.

`step_check` reruns the drive of peak PAE and the drive of the largest Pout that `large_signal` found at its corner with a largest time step of T/1600, and prints how far Pout, gain, PAE and the VCE ratio move, with the T/200 ratio taken past its step error (`doc/step_check.md`). Under signoff it waits for `large_signal` in the folder beside its own and fails when none has run there within 60 s.

`small_signal` runs `benches/small_signal.cir` once, with the block and the networks of the other benches between two 50 ohm ports. It takes S21 at f0 at 25 C and at 75 C, the latter with the Q1 collector current held at its 25 C value by a servo on B1 and again with B1 held, and the Edwards-Sinsky mu from 1 to 100 GHz. It sets both temperatures itself at every corner, and writes `points.csv`, `sweeps.csv`, `stability_CORNER.png` and `time.txt` (`doc/drift.md`).

A bad option or input file gives one line on stderr and exit status 2 before anything is made or run. A run that fails, ends early, does not settle or disagrees on its DC power ends the command with status 1, and the other runs of the command are ended with it. ngspice's own reason is given where a run ended early. Each command prints its table and figures first and then writes its outputs (`sweep.csv`, `seeds.csv`, `time.txt`, `waves_CORNER.png`, `seed_CORNER.png` and `result.json`, or `steps.csv` and `time.txt`, or those of `small_signal`) all together, so a failed or stopped run leaves none of them. Before it starts, it removes the outputs and run folders of an earlier run in the same folder, so no earlier file passes for its own. Stops and a reader that goes away end the command as they end `shale-stack`.

## Sign-off

`signoff run signoff/stack_pa.toml` judges the block against the specification in `signoff/stack_pa.limits.toml`, a locked copy that the project does not edit. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which holds every figure not yet met and every part not yet built. CI prints it on every run.

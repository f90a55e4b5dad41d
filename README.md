# shale-stack

shale-stack sizes a double-stacked Class-E driver and proves the sizing on `stack_pa`, an IHP SG13G2 block that drives 50 ohm at 45 GHz from 1.5 V. Two npn13G2 arrays are stacked between the output and ground. Q1 is driven at its bases, and Q2 is switched through the divider of its base-emitter capacitance and CB, so both halves of the stack turn on and off together and each sees about half of the Class-E peak.

The Python package `shale_stack` reads the committed design file `design/stack_pa.toml` and draws every view from it: the netlist, the layout from the kit's SG13_dev PCells, and the LEF abstract. The first cell drawn is `hbt_stack`, the Q1/Q2 core with its input caps, CB, C12, CMID, ballasts and the Q2 base divider. Its layout is described in `doc/layout.md`, and the design review findings and their cover are in `doc/design_review.rst`.

## Set-up

The machine needs:

- the IHP SG13G2 kit at `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` must be set),
- `python3` 3.11 or later with the `venv` module,
- the sign-off command `signoff` on `PATH`. The project needs it and does not ship it.

```
make block      # install the package into .venv and emit every view into build/
make test       # print the open items, run pytest, then signoff run signoff/stack_pa.toml
make switch     # renew the committed switch figures and drift study
make size       # the solver's proposal, into build/size/stack_pa.toml
make sweep      # renew the committed sweep plot doc/sweep.png and its data doc/sweep.csv
```

`make block` only emits. It never re-sizes, so it leaves `design/stack_pa.toml` as committed. pip is given a copy of the sources to build from, so it leaves no setuptools output (`build/lib`, `build/bdist.*`) beside the views and no `*.egg-info` folder in the tree. `make lef` copies a fresh abstract over the committed `lef/hbt_stack.lef`, which signoff compares with the built one. The last line that `make test` prints is signoff's verdict.

## The tool

```
shale-stack emit --design design/stack_pa.toml --out build --views spice,gds,lef
```

`emit` writes `build/spice/hbt_stack.spice`, `build/gds/hbt_stack.gds` and `build/lef/hbt_stack.lef`. Every view is built in a scratch folder inside `--out` first, and the files it replaces are kept there until every view has been moved into place. A bad design file or argument, and an output folder that is a file or cannot be written, give one line on stderr and exit status 2. The previous build then stays as it was, also when a move fails halfway. Ctrl-C, SIGTERM or SIGHUP stop a run before anything is moved into place (exit status 128 plus the signal number); one that comes during the moves waits until they are done. Each run gives the kit's PCell library a temporary folder of its own, so emits can run side by side. `shale-stack --help` lists the commands, `shale-stack emit --help` gives each option with its default, and `--version` prints the version.

```
shale-stack switch --cell npn13g2 --nx 1,4,10 --json design/switch_npn13g2.json \
    --drift --csv design/drift_npn13g2.csv --plot doc/drift_npn13g2.png
```

`switch` runs ngspice (which must be on `PATH`) on the kit's npn13G2 at cornerHBT typ, bcs and wcs, one deck and one thread per corner in its own folder under `--work` (default `build/switch`), and prints rON, COFF, CBE, CBC and omega_switch per emitter with the run conditions and the Class-E efficiency limits at 45 GHz. `--drift` adds the gain drift of a Q1/Q2 pair at constant collector current from 25 C to 75 C against the quiescent current per emitter. The committed figures and their reading are in `doc/switch.md`. A bad argument, an output that cannot be written, and an ngspice run that fails or prints a missing, garbled or implausible figure give one line on stderr and exit status 2, and no output file is written or changed. The outputs are written together at the end, all or none. Ctrl-C, SIGTERM or SIGHUP end the ngspice runs and the command (exit status 128 plus the signal number) without writing any output.

```
shale-stack size --f0 45e9 --vcc 1.5 --stack 2 --rload auto --out build/size/stack_pa.toml
shale-stack sweep --rload 5:40:0.5 --out doc
```

`size` reads the committed switch figures, the drift study and the limits of the specification, and solves the stack at one load R at the stack (`--rload OHMS`, 0.5 to 50 ohm) or at the R of highest predicted PAE among those that give 1 dB of Pout over the pout_sat limit (`--rload auto`). It prints the Class-E frequency limit, the current per emitter against ICMAX, the excess shunt capacitance and the DC-feed inductor that tunes it out, the off-state divider, the design as drawn (counts, cap_cmim and rppd sizes, bias voltages), the lumped networks, the chain from the supply to the 50 ohm load with chi and with the textbook rON loss side by side, and the margin against every limit that it predicts. `--out` writes the proposal as a design file, and never into `design/`. `--stack 1` solves a plain Class-E stage for comparison. `sweep` runs the same solver over a range of R and writes `sweep.png` (efficiency and PAE against R with the Q1 emitter count on a second axis and both limits drawn, and Pout below) and `sweep.csv` into `--out`. A bad argument, a range that is not START:STOP:STEP with STOP not under START and a positive step, a missing or garbled input file, and a target that nothing meets give one line on stderr and exit status 2, and nothing is written. The method, its assumptions and the committed results are in `doc/size.md`.

## Sign-off

`signoff run signoff/stack_pa.toml` judges the block against the specification in `signoff/stack_pa.limits.toml`, a locked copy that the project does not edit. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which holds every figure not yet met and every part not yet built. CI prints it on every run.

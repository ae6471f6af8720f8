# detenta

detenta is a 12-track standard-cell library for SKY130 that runs from a 0.5 V supply. It holds
the registers and the few gates around them on the critical paths of an always-on sensor-hub
accumulator. Every transistor is a pfet_01v8 or an nfet_01v8_lvt. The cells so far are dlp_1 (a
pulsed latch), pgen_1 (its pulse generator), dftspc_1 (a TSPC flip-flop) and tap_1. The documents
Template and Specification under doc/ describe the cell template and the targets of the first
release, Pulsed register describes pgen_1 with dlp_1 and the benches that judge them, TSPC
flip-flop does the same for dftspc_1, and Characterisation describes how the Liberty in lib/ is
made.

## Set-up and use

On a fresh machine of this kind, two commands do everything:

    make        # Python 3.11 venv with the package, then every cell's GDS, .mag and LEF, with LEF copied into lef/
    make test   # pytest, the build-only views and Liberty, the template check and the whole sign-off run
    make lib CORNER=ss_0p50   # characterise one corner, copy its Liberty into lib/ and write the specify blocks

The retention model of the latch-stability study runs from the same environment:

    .venv/bin/detenta fit --dev nfet_01v8_lvt --vdd 0.10:0.25 --corner tt --w 0.42   # Eq. (1) fit, stored under build/fit/
    .venv/bin/detenta retain dlp_1 --vdd 0.10:0.40:0.01 --corner tt                  # model yield and VDD at 99.9 %, beside the butterfly
    .venv/bin/detenta mc dlp_1 --trials 2000 --vdd 0.10:0.40 --corner tt              # Monte-Carlo retention VDD per trial
    make study                                                                        # model against Monte-Carlo, reports/retention_study.md
    .venv/bin/detenta study --model-only                                              # the model's side again, beside the last Monte-Carlo

The document Retention model describes the model, the Monte-Carlo and their results. `detenta retain`
exits with 1 when the model's point lies below the latch's own retention VDD without mismatch. The
Monte-Carlo behind reports/retention_study.md took 112 minutes on 6 workers, on a machine shared with other runs. `make test` runs a 300-trial
Monte-Carlo (`make mc-check`) and holds it against the study's run at dlp_1's sizing.

`make test` is what CI runs (.ci/run). `make views` and `make libs` build under build/ only and
never touch lef/ or lib/, so the sign-off's rebuilt check compares fresh views with the committed
ones.

## Tools the project needs

| tool | used for |
|---|---|
| Python 3.11 | the `detenta` package and its command |
| gdsfactory 9.45.0, klayout, numpy, scipy, liberty-parser, pytest | layout sources, GDS checks, reading our Liberty back, and tests (installed by `make setup`) |
| Magic with the sky130A technology ($PDK_ROOT) | .mag and LEF views |
| the sky130_fd_sc_hd nom tech LEF ($PDK_ROOT) | the vias and spacings of the template check's pin access rule |
| ngspice with $PDK_ROOT's sky130A combined models | device fits, the model's checks, the Monte-Carlo, the characteriser and the benches' tests |
| OpenSTA (`sta`), Yosys and Icarus Verilog | the Liberty tests, and the specify blocks' compile test |
| `signoff` | the project's sign-off: DRC, LVS, extraction (also for the characteriser), LEF, abutment, originality, logic, Liberty and arcs, and the specification rows |

gdsfactory is pinned at 9.45.0, the newest release that the package index serves for Python 3.11.

`signoff run signoff/detenta.toml` ends with one verdict line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands on the pending list, signoff/pending, which
also lists every cell, row and fault of the specification that isn't built yet.

## Layout of the repository

| path | contents |
|---|---|
| src/detenta/ | layer map, cross-sections, template, build, template check, ngspice runner, device fit, bivariate normal CDF, the retention model, the Monte-Carlo, the sizing study, the Liberty writer and the specify transform |
| src/detenta/characterise/ | the characteriser: benches of eight copies, the searches, the measurements per cell kind |
| cells/NAME/ | layout.py (gdsfactory), NAME.spice (schematic), NAME.v (Verilog model) |
| benches/ | SPICE decks of the specification's rows, run by the sign-off on the extracted netlists, the toggle count of race_through and the held time of dynamic_hold |
| lef/ | committed LEF views and site.lef |
| lib/CORNER/ | committed Liberty of each corner, written by `make lib` |
| signoff/ | sign-off configuration, the locked limits, the pending list, and corners.toml with the fast and skewed corners for `signoff sim` |
| reports/ | the sizing study's report, its normal-probability plots and the figures that CI holds its short Monte-Carlo against, all written by `make study` |
| doc/ | specification, template, pulsed register, TSPC flip-flop, characterisation, retention model and design review, with the pin tables that `make cells` generates in doc/pins/ |
| studies/ | one-off studies: the complementary pulse for dlp_1, and the held time of dftspc_1 against a hand calculation |
| tests/ | pytest tests, with our own inputs in tests/cases (the benches' stand-in cells among them) and the planted faults in tests/faults |

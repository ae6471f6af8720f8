# detenta

detenta is a 12-track standard-cell library for SKY130 that runs from a 0.5 V supply. It holds
the registers and the few gates around them on the critical paths of an always-on sensor-hub
accumulator. Every transistor is a pfet_01v8 or an nfet_01v8_lvt. The template is described in
doc/template.rst and the specification in doc/spec.rst.

## Set-up and use

On a fresh machine of this kind, two commands do everything:

    make        # Python 3.11 venv with the package, then every cell's GDS, .mag and LEF; LEF copied into lef/
    make test   # pytest, the build-only views, the template check and the whole sign-off run

`make test` is what CI runs (.ci/run). `make views` builds under build/ only and never touches
lef/, so the sign-off's rebuilt check compares fresh views with the committed ones.

## Tools the project needs

| tool | used for |
|---|---|
| Python 3.11 | the `detenta` package and its command |
| gdsfactory 9.45.0, klayout, numpy, scipy, pytest | layout sources, GDS checks and tests (installed by `make setup`) |
| Magic with the sky130A technology ($PDK_ROOT) | .mag and LEF views |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, abutment, originality, logic and the specification rows |

gdsfactory is pinned at 9.45.0, the newest release that the package index serves for Python 3.11.

`signoff run signoff/detenta.toml` ends with one verdict line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands on the pending list, signoff/pending, which
also lists every cell, row and fault of the specification that isn't built yet.

## Layout of the repository

| path | contents |
|---|---|
| src/detenta/ | layer map, cross-sections, template, build and template check |
| cells/NAME/ | layout.py (gdsfactory), NAME.spice (schematic), NAME.v (Verilog model) |
| lef/ | committed LEF views and site.lef |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | specification, template and design review |
| tests/ | pytest; tests/cases holds our own inputs |

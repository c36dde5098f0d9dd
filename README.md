# enatune

enatune sizes timing blocks on IHP SG13G2 with one analytical equation per metric, checks each equation against its own ngspice testbench, lays the block out in KLayout and signs it off. The first block is a bang-bang phase detector (doc/bbpd.rst). The device tables and mismatch coefficients that the sizing stands on are described in doc/devices.rst, and the equations and their verification, on a two-stage OTA as the reference case, in doc/equations.rst.

## Commands

    make bbpd     # set-up, layout and sign-off of the BBPD
    make check    # set-up, tests and the sign-off run (what CI runs, through .ci/run)

`make check` also builds the gm/ID tables (cached in build/lut) and runs the two device checks, the table's .op check and the check of the Pelgrom coefficients in data/pelgrom.toml. `make equations` checks the OTA's and the BBPD's equations against their testbenches (`enatune verify ota`, `enatune verify bbpd`), and `make gatenet` compares the mirrored nets of the extracted BBPD. `make study-ota` and `make study-bbpd` repeat the equation checks on 1,000 Latin-hypercube sizes, outside CI. `make study-timing` runs each BBPD front-end form's timing testbenches at the three profiles and seven corners, and `make study-front` maps each form's energy against its clock-to-output on 100,000 candidates with the equations, also outside CI. `make characterise` refits those coefficients from single-device Monte Carlo, which takes about 3,000 CPU seconds, and runs both checks.

Set-up makes a virtual environment in .venv and installs the Python packages of pyproject.toml (numpy, scipy, pandas, pymoo, optuna, spicelib, klayout, networkx, matplotlib and pytest). Every named package is served by PyPI, so none is replaced. `PYTHON=...` chooses the interpreter (3.11 or later).

## Tools that the project needs

| tool | use |
|---|---|
| ngspice 45 | testbenches and the runner in enatune/spice.py |
| KLayout | layout generator (`klayout -zz -r layout/bbpd.py`, with KLAYOUT_PATH set to the kit's klayout folder) |
| Magic, Netgen | extraction and LVS inside `signoff` |
| `signoff` | the project's sign-off |
| IHP SG13G2 kit | under PDK_ROOT (ihp-sg13g2) |

`signoff run signoff/bbpd.toml` judges the layout and the specification on the extracted netlist. Its last line is the verdict, and only a last line of SIGNOFF PASS means the block is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every open item with its reason. The locked limits in signoff/*.limits.toml are copies of the shared lock and are never edited here.

## Layout

| path | content |
|---|---|
| enatune/ | the package (kit facts, ngspice runner, gm/ID tables, equations and their verification) |
| designs/bbpd | the BBPD netlist, the one source of device sizes, its gm/ID profiles and its front-end forms |
| designs/ota | the two-stage OTA of the equation check and its three gm/ID profiles |
| benches/ | ngspice testbenches in signoff's deck form |
| layout/ | KLayout generators |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design documents and the design review table |
| studies/ | short study scripts and the netlists they compare |
| data/ | small generated results with their generator named (Pelgrom coefficients, the extracted BBPD's wiring per net) |
| runs/ | records of study and CI runs, each with its command and commit |
| tests/ | pytest tests, own inputs in tests/cases, fault patches in tests/faults |

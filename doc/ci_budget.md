<!-- =========================================================================
     ci_budget.md  CI step times on two cores
     ========================================================================= -->
# CI budget

CI must end within 60 minutes on a 2-core machine, and the plan holds it to 50. Every step is timed on a fresh clone under `taskset -c 0,1`, so that an 8-core development machine shows what a 2-core CI machine will take.

## 1 Step 1 figures

The figures below were measured on a fresh clone of commit 15f9c03 (primitive foundation with its bench tests), on an AMD EPYC machine restricted to cores 0 and 1, with an empty HOME. The Python packages were installed into a new virtual environment, so that the pip figure includes the downloads that a new machine needs.

| Step | Command | Target | Measured |
|---|---|---|---|
| pip install | `python3 -m pip install -r requirements.txt` | 2 min | 30 s |
| make (layouts and netlists) | `make layouts` | 3 min | 0.3 s |
| pytest | `python3 -m pytest -q tests` (53 tests) | 5 min | 1.9 s |
| signoff primitives | `signoff run signoff/primitives.toml` (6 cases, pair bench at 5 corners) | 5 min | 24 s |
| signoff ddcc | not built yet | 15 min | not run |
| signoff column | not built yet | 20 min | not run |
| Total | | 50 min | 56 s |

The whole of `bash .ci/run` on the same clone, with the packages already installed, took 32 s under `taskset -c 0,1`.

## 2 Method

Each step was run alone with `/usr/bin/time -f "%e s" taskset -c 0,1 COMMAND` from the root of the clone. The sign-off run includes DRC, LVS with Magic and Netgen, RC extraction and the pair bench on the extracted netlists. Later steps add a row for each bench or configuration that they bring.

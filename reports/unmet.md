# Figures measured below their target

| figure | target | measured | command | reason |
|---|---|---|---|---|
| median abs delay error, extracted netlists, overall (16 kit corners, 7 cells) | <= 10 % | 13.0 % | `make kit-agreement NETLIST=extracted JOBS=4 CACHE=/tmp/js-kit-cache` | met at tt (6.1 %, 5.7 %) and ss_n40C_1v76; the ff/ss points keep the plain netlist's process-corner offset (reports/extraction.md) |
| median abs delay error, extracted netlists, ff corners (6) | <= 10 % per corner | 14.9 .. 18.5 % (signed +14.9 .. +18.5 %) | same | ours slower than the kit at ff by the same ~10 points the plain netlist already shows against its tt offset; a model-section difference, not the netlist |
| median abs delay error, extracted netlists, ss corners except ss_n40C_1v76 (7) | <= 10 % per corner | 11.0 .. 15.2 % (signed -7.6 .. -13.9 %) | same | ours faster than the kit at ss by ~10 points, as with the plain netlist |

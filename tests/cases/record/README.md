# Run record test cases

run/ is a cut-down sign-off output folder, written by hand for these tests in the layout that `signoff sim` leaves: spec/table.md, spec/values.csv and one folder a bench run with its logs.
Its lines follow the form of sign-off's and ngspice's output, and some of its figures were copied from runs of this project, but it is not the output of any one run (the values are rounded, and the led and typ figures differ from runs/signoff/figures.csv), so none of its figures may be quoted.

ci/ is written by hand in the same way, for the records of a CI run.
The tests lay it out as CI and sign-off leave it: ci/ becomes build/ci/ (run.csv, memory.csv, configurations.csv and each configuration's log), cleandot/ and core/ become build/signoff/cleandot/ and build/signoff/core/ (a cut-down report.json, with run/spec/ as the spec folder of each), and signoff/ holds two stand-in configurations.
The commit in run.csv is written by the test, after it has committed the stand-in project.
Every run folder prints one cpu_s line, in run.log for a deck and in command.log for a command bench, as the benches do for the record's table of CPU by bench.

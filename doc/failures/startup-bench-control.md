# Start-up bench control section

The first start-up bench wrote `abs(i - ifinal) > 0.1*ifinal` in a `let`, and ngspice took the `>` as output redirection, so the settling time came out as zero and files named after the expression appeared in the run folder. Vectors made after the first `tran` were also gone after `reset` and the second `tran`, because each run opens a new plot. The bench now uses `gt` and keeps the first run's figures in variables.

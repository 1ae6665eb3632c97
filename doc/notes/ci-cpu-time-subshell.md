# CI printed a CPU time of zero

The first `.ci/run` with its time line, on a clean clone of commit 56d22d1, printed "CPU time of the children, user 0m0.000s" after 20 minutes of sign-off, while `time bash .ci/run` around it read 122 min 46 s of user time.

Cause: `times` ran as the first stage of a pipeline, so it reported the children of the pipeline's own subshell, which had none.

Fix: `times` writes to build/ci/times.txt in the script's own shell, and awk reads its second line. The tail of the script, run alone in bash after a short Python load, printed 0.31 s of user time. The whole of `.ci/run` was not run again for this change.

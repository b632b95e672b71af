# CI verdict line

The CI script failed although the sign-off run ended with SIGNOFF OPEN: `make test` stopped with status 2 after the whole run, and the run's last line was `SIGNOFF OPEN asscyc10 (not signed off): ...`.

Cause: .ci/signoff compared the whole last line with the bare words `SIGNOFF PASS` and `SIGNOFF OPEN`, but the verdict line goes on with the configuration's name and its open groups, so no verdict ever matched.

Fix: the script takes the exit status of `signoff run` and accepts only status 0 with a last line that begins with SIGNOFF PASS or SIGNOFF OPEN. The fix was tried with a stand-in `signoff` that printed the tail of that run's log and exited with 0, then with 1; the whole sign-off run was not repeated after it.

# Settling run's stop condition read a vector that was not saved

## Seen
The settling run ended 20 ns after LOCKED by `stop when v(held) > 0.35`, but the tt and ss runs went on past LOCKED, and their logs held "Error: v(held): no such node" at every time point, which the bench counts as a failed run.

## Cause
The deck saves only the vectors that it writes, and the stop condition is evaluated on the saved vectors, so held did not exist for it. A run that does stop on its condition also ends with "doAnalyses: pause requested" and no "No. of Data Rows" line, which the log check took as an aborted run.

## Fix
held is saved with the written vectors, and the log check accepts a pause when the log shows that exactly the deck's own condition was met (tests/test_ngspice.py holds both cases).

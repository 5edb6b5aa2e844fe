# Logic bench: flag times read before they were recorded

## Seen
The first run of the cocotb cases around the model failed every cold start and every calibration case with an IndexError, after the RTL had in fact locked or raised cal_fail. The cases looked up the time of the rising edge in a list kept by a watcher task, right after waiting for that edge.

## Cause
Both the wait and the watcher resume on the same value change, and cocotb resumed the wait first, so the watcher had not yet appended the event.

## Fix
The wait now returns the simulation time at which it saw the signal high, and the cases take edge times from it. The watchers' lists are read only for events well in the past, such as the fall of locked after a reference stop. A relock is counted only after locked has fallen, so a flag that never fell can't pass as a relock.

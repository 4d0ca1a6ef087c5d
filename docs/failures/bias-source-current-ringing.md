# bias bench: supply current read at one time point was wrong by 20%

Cause: under method=trap the current of an ideal supply source rings from step to step when
the supply node carries capacitance; a `find ... at=` of i(vdd) read 24 uA for a 29 uA
current.
Fix: the bench averages source currents over a window (`meas ... avg ... from to`).

# model: an echoed value split by a simulator note

The first model bench run that read the pump at every lock point and trim code failed at tt_27c_1v80 with "no value for 'up_1_5'" in pump_points_1710.log. Changing the trim code from 4 to 5 moves three bits at once, and the operating point that follows needed dynamic gmin stepping. ngspice writes its notes to standard error unbuffered and the echoed values to standard output through a buffer, and the bench sends both to one log, so "Note: Starting dynamic gmin stepping" landed between the first character of "up_1_5 = 3.2885E-05" and the rest of it.

berylpll/spice.py now starts ngspice under `stdbuf -oL`, so standard output is flushed a line at a time and a note can only fall between two lines. The same deck then gave all 96 values. A deck is refused when stdbuf is not on PATH, rather than run on plain ngspice, where a split line would only show later as a missing value. A line that is still cut is never read as a value, so a run that loses one fails as before.

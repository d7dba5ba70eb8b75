# Band search: a divided clock that returns inside a window gave a wrong band

Cause: the search repeated a step only when its count fell below half the target. In the testbench case that stops the divided clock for 10 us while locked with auto-relock, the clock came back part of the way through the first window of the new search. That window counted 243 at setting 0100 (full count 281), so the search kept band 4, went on upwards and recounted 0100 at 281, which set band_fail.

Fix: a step is also repeated when four reference cycles pass without a divided-clock edge anywhere in its window. A divided clock above half the target leaves at most three such cycles, sampling included, so no complete window is thrown away.

Run: the logic bench, case clock_stopped_in_lock.

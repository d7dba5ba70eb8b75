# Duty detector: selecting a window code disturbed vctrl

Cause: when the logic moved from a phase code to code 10 or 11, the comparator input capacitors and the mux nodes swung from the buffer level near 2.3 V to vctrl, and that charge came out of the loop filter. With a 100 kOhm, 2 pF tap the bench measured 172 fC at tt (154 to 187 fC over the corners) with a peak of 0.88 uA (0.67 to 1.16 uA). A current i into the filter looks to the loop like a phase offset of i x 10 ns / 140 uA, so the peak alone was worth 48 to 83 ps while it lasted.

Fix: codes 12 to 15 park both lines on a divider tap at vcm (half of vdda), so the nodes start within a few hundred millivolts of vctrl when code 10 or 11 follows. That cut the charge to 50 fC and the peak to 0.25 uA at tt. The tap was then raised to 200 kOhm and 4 pF (0.8 us), which halves the voltage step on the tap and quarters its peak current. The final bench gives 12 to 20 fC with a peak of 53 to 98 nA (4 to 7 ps while it lasts). The logic must park before it reads the window and wait as given in the block description.

Run: duty detector bench at tt, slow and fast (charge into vctrl), before and after each change.

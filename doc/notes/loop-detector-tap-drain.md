# Loop settling run: the duty detector's vctrl tap drains the filter after the start

Cause: the duty detector filters vctrl through 200 kOhm into 4 pF (0.8 us) for its window inputs. A run that starts from zero leaves that capacitor empty, so after the release it draws several microamperes from vctrl for microseconds. In the first settling run at tt, vctrl fell from 1.34 V to 0.91 V within 40 ns of the release, the loop slipped a cycle, and the phase error was still 2.2 ns just before the reference step at 1.0 us. The hold error over the last 20 cycles read 66.8 ps and the static error 50.5 ps, both the tail of that acquisition rather than an offset.

Fix: the settling run starts the tap at the preset vctrl (.ic), and the ten-cycle transistor run holds it there through a bench switch until the loop is let go, as it holds vctrl, vcm and vbn. In a running chip the tap has long been charged.

Run: loop bench at tt, the settling run of the first whole sign-off run.

# Pump: vcm moved with the switch drivers' gate charge

The loop bench's ten transistor cycles at fast followed the model within 21.5% of the step, against 20%, where they had stayed within 10% before. The transistor error fell by a steady 31 ps a cycle, while the model's decline slowed as the error shrank.

Cause: the ring steers against vcm, and vcm sat in the middle of the rppd chain that also makes vgate and vlow, the rails of the pump's switch drivers. Each UP and DN pulse draws gate charge from these rails, so once the pump starts pulsing the chain moves. In a hand run of the ten cycles at tt (the loop bench's cycles deck with vbn, vbi, vcm and C1's node saved), the bench held vcm at 1.250 V until the release at about 45 ns. From there vcm fell to 1.2480 V at 80 ns and 1.2431 V at 140 ns, still falling, while vbn moved by 0.4 mV and vbi by 0.7 mV. A 7 mV lower vcm speeds the ring as much as 7 mV more vctrl, and the ring ran up to 6 to 7 MHz (0.2%) faster than vctrl alone explains at tt, slow and fast. The behavioural oscillator of the model sees vctrl alone.

Fix: vcm has its own divider, two equal 10 kOhm rppd strips from vdda to vss with the 4 pF cap_cmim, so it stays at vdda / 2 from a 5 kOhm source, half the chain's 10 kOhm, and the chain's middle node (vmid) keeps the rails where they were. The divider draws 125 uA more from vdda, about 0.31 mW at tt. In the clean-clone CI of cdd484e the ten cycles followed the model within 6.0, 9.9 and 0.9% of the step at tt, slow and fast, the jitter budget's vcm term fell from 0.389 to 0.343 ps at tt, and the power at tt was 54.9 mW.

Runs: the clean-clone CI of f33b92e (loop bench at tt, slow and fast) and a hand run of its cycles deck at tt through benches/handrun.py with the extra saves.

# Buffer: the emitter trim slowed the ring in proportion to the code

Cause: the trim current was drawn from one emitter of the first stage. That pair switches fully, so the input transistor that is on carried both tails and the whole trim current, up to 0.36 mA more at code ±15 on a 0.3 mA stage. Its diffusion capacitance, which the ring node drives, grew with the code. In the duty bench's code runs at tt the ring ran at 321.5 ps a period with every buffer at code +8 against 313.1 ps at code zero, and the bench stopped on its period check. In the ring-load check at b3 = 0, band 2, vctrl = vcm, the period was 321.57 ps at code zero, 330.28 ps at +8 (+2.71%) and 336.70 ps at -15 (+4.70%). In the chip a trimmed phase would move the delay of its own ring stage, and the trim would disturb the locked loop.

Fix: the trim current is drawn from a tap of one of the first stage's collector loads, ahead of the limiting output stage. Each load is 205 ohm from vdda to the tap and 795 ohm from the tap to the output, so the trim lowers that output by I x 205 ohm and leaves the currents of the pair alone. In a DC run at ±15 and at zero the transistor that is on carries the same current to four digits at tt, slow and fast. The ring-load check now reads +0.032% at +8 and +0.067% at -15 at tt, +0.070% and +0.152% at slow, and +0.020% and +0.040% at fast. The small rest most likely comes from the lower collector level of the trimmed side, which biases the base-collector junction of the transistor that is on by up to 74 mV more.

Run: the ring-load check (benches/ringload.py) through `benches/handrun.py --corner C --cells ring,replica,buf,tapbuf,div2,divload`, at tt before the change and at tt, slow and fast after it, and a DC deck of five buffers at codes ±15 and zero with both input states.

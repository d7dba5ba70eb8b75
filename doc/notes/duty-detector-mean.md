# Duty detector: the trim's DC shift entered the detector's mean

Cause: the duty detector low-passes each buffer output and compares the means of outp and outn, so the logic's search nulls the mean of outp - outn. The single-stage buffer pulled its trim current from one output, which lowered that output's DC level by the current times the load. In the duty bench's code runs a trim step moved the mean by 7.2 to 8.5 mV, while the duty moved by 0.47 to 0.76%, which alone moves the mean by only 2.7 to 4 mV. Nulling the mean therefore nulled a mix of duty and DC shift, and left about 1 - t_edge / T of each phase's duty error, half or more at 3.2 GHz. The serial trim through the transistor detector ended its searches on +1 and -3 where the duty bench's searches ended on +5 and -8.

Fix: the buffer has two CML stages. A limiting output stage drives the selector and the detector, and the trim acts ahead of it. The output stage's mean of outp - outn is its load times the mean of its switched current, so it follows the output's crossings alone, and with a symmetric output stage its zero lies at 50% duty. The output stage's own offset is then a real duty error that the trim removes. The trim current was first drawn from an emitter of the first stage, where it moved the input crossing by I x R / 2, but it also flowed through the transistor that the ring drives and slowed the ring with the code (see the design note on the emitter trim's load on the ring). It is now drawn from a tap of one of the first stage's collector loads, where it lowers that output by I x 205 ohm and leaves the pair's current alone. A trim step moves the mean by 2.7 to 3.4 mV and the duty by 0.43 to 0.58% over tt, slow and fast (buffer bench), and at the code where the mean crosses zero the duty at the crossings lies within 0.043% of 50% at tt, slow and fast.

Run: the tracking bench, `signoff sim signoff/pll.toml buftrack --corner tt` (and slow and fast), row duty_tracking, which finds the null of the mean of outp - outn for sources of 48% and 52% duty and reads the duty there (see the buffer guide).

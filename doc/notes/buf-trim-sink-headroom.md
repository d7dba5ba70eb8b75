# Buffer: the trim steps shrank at full code at the slow corner

Cause: with the trim on the first stage's emitters, the trim node sits one steering device below an emitter at about 1.5 V. The steering device's gate is at vdda, so it works as a source follower, and at w = 4 um, l = 0.5 um it left the node at 0.62 V at full code at the slow corner. The series sinks, whose gates sit at vbn (1.72 V there), then left saturation, and the step fell from 0.47% near code zero to 0.35% at code 15.

Fix: the steering devices (and their dummies) are w = 16 um, l = 0.5 um in four fingers, which holds the node at 1.0 V at full code. The steps at slow are now 0.44 to 0.49% over all 31 codes.

Run: the buffer bench at slow before and after, and hand decks at codes -15 and +15 that read the node voltages.

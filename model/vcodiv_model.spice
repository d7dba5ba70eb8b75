* Oscillator and divider behavioural model
.subckt vcodiv_model vddl vss vctrl fb phase
+ f0=3.2e9 kvco=0.8e9 curve=0 vlock=1.25 ratio=32 start=0 free=0 sharp=40 rout=200 cout=5f

* Integrate the frequency's departure from f0 into phase, in feedback cycles
* The departure from f0 t / ratio stays small, where the phase itself grows through the run, so the
* simulator's relative tolerance is taken on the small value.
* The departure node has no DC path, so it is held at the start phase until the time free, which
* also keeps the first edges on whole periods while the bench's supplies and vctrl come up.
bdrift vss drift i = time > {free} ? 1e-9*(max(0.1*{f0}, {f0} + {kvco}*(v(vctrl)-{vlock}) + {curve}*(v(vctrl)-{vlock})**2) - {f0})/{ratio} : -1e-3*(v(drift)-{start})
cdrift drift vss 1e-9
bphase phase vss v = {f0/ratio}*time + v(drift)

* Rise once a feedback cycle, where the phase passes a whole number
bfb fbi vss v = 0.5*v(vddl)*(1 + tanh({sharp}*sin(6.283185307*v(phase))))
rfb fbi fb {rout}
cfb fb vss {cout}
.ends vcodiv_model

# Model: the temperature ramp takes vctrl out of the window, because the ring drifts 12% over temperature

What failed: `make ramp` (model at tt with the logic through d_cosim) locked at -40 C in setting 0010 at 1.169 V, with the target 0.95% above the geometric boundary with 0001. While the temperature input rose to 125 C over 100 us, vctrl followed the fits to 1.710 V. It left 0.95 to 1.55 V at 78.5 C, and vctrl_edge was set at 91.1 C. lost_lock stayed clear, but above 110 C the model runs beyond the fitted window along the fit's end slope.

Cause: at tt process and 2.5 V the ring's frequency falls 12.1% from -40 to 125 C at a fixed vctrl (0010: 3.2695 to 2.8710 GHz at vcm), while one band spans 23.4% over the window at -40 C and 21.6% at 125 C. The design review asks for a span of at least the band step plus twice the drift plus 4%, which is 6.4 + 24.2 + 4 = 34.6% with the measured drift. The plan assumed a drift of about 3%. vcm +- 0.3 V holds about 17% of frequency, so a lock point at -40 C keeps vctrl inside it up to 125 C only when it lies between 0.95 and about 1.03 V. A lock at vcm at -40 C would end at 1.81 V.

Fix: none in the logic or the model, which behave as designed. The ring needs a smaller temperature drift or a wider band span, or the architecture needs a response to vctrl_edge, such as a new band search, which the plan does not have.

Run: `make ramp`, typical corner, and the fits that it prints.

On the extracted ring and replica the same run (`make ramp` at revision d3e6a8c) kept 0001 at -40 C, 0.02% below the boundary with 0010. The ring fell 13.8% at the lock point, vctrl went from 1.362 V to 2.013 V, and it left 0.95 to 1.55 V at 13.0 C. The fix is not in yet.

kind = "models"

[[spec]]
name = "range_low"
figure = "ring.fmin_ghz"
max = 0.48
unit = "GHz"
about = "lowest frequency of the slowest band over the control window (oscillator bench; extracted once the ring is drawn)"

[[spec]]
name = "duty"
figure = "duty.duty_pct"
min = 47
max = 53
unit = "%"
samples = 12
about = "output duty cycle at 800 MHz with no trim, every mismatch sample (oscillator-and-buffer bench)"

[[spec]]
name = "relock_stretch"
figure = "model.relock_us"
max = 0.75
unit = "us"
stretch = true
about = "stretch target for relock (model)"

[[spec]]
name = "jitter"
figure = "budget.jitter_ps"
max = 8
unit = "ps"
about = "integrated random jitter, 10 kHz to 40 MHz at 800 MHz; an estimate from impulse sensitivity and device noise (budget)"

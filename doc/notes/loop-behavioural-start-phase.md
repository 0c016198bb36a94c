# Settling run: starting error far from the one asked for

- In the first behavioural settling run at tt (behavioural PFD, pump, oscillator and divider around the transistor filter) we asked for 3 ns of starting error and measured 7.96 ns.
- Cause: the behavioural oscillator integrated its excess phase during the 102 ns of hold, at 760 MHz against 800 MHz, so fb had slipped 5 ns before the first comparison. The real divider is held in reset by div_rst_b during a preset, so its phase starts at the release.
- Fix: the phase integrator's input is multiplied by the inverse of hold, so the excess phase stays at zero while hold is set. The same run then measured 3.2 ns.

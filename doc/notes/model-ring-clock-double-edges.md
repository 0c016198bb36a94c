# Loop model: ring clock counted twice

- The first fixed-code run at tt locked nowhere: the divider's fb ran at up to 1.1 GHz / 16 while the table gave 871 MHz at that vtune, and vtune wandered between 0.3 and 0.6 V.
- Cause: the adc_bridge from the oscillator to the digital side had a dead band from -10 to +10 mV, and a level inside it is unknown. Icarus takes 0 to x and x to 1 as two rising edges, so the divider counted most ring edges twice.
- Fix: the bridge switches at 0 V with no dead band, and so does the late ramp's bridge. The same run then held 800.0 MHz at vtune 0.734 V.

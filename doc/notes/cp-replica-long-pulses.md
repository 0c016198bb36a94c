# Dummy node walked away during long pulses

During a relock with a large error one switch of the pump stays on for many nanoseconds, and the idle half of the pump then draws its whole current from the dummy node. The first replica amplifier had 10 uA tails and could move only about 20 uA, against 96 uA at code 7. In the pump bench (pump_pulses.sp, runs of 8 ns errors at code 7 into the real filter) the dummy node stood 650 mV from vcp at the start of a comparison at tt, and fell below 0.1 V during up runs, so the idle sink left saturation. The charge of a run fell 14 to 30% short of what the static currents give over the same vcp waveform.

- We raised both OTA tails to 130 uA, so one OTA alone can source or sink the top current at either end of the window. The loads were widened so that the input pairs stay saturated at the window ends (load drive near 0.7 V for the PMOS and 0.8 V for the NMOS, measured at tt and ss_hot), and the input pairs were doubled for gm.
- The dummy capacitor went from about 3.4 pF to 0.85 pF. With the stronger amplifier the node follows vcp within about 30 mV by the next comparison instead of about 100 mV.
- The large tail gates first shared ib_amp and na with the preset buffer. Their drain swing kicked the buffer's bias during hold, and preset_spread rose from 0.13 to 4.3 mV at tt. The tails now have diodes of their own, and preset_spread is 0.04 mV at tt and 2.3 mV at ss_hot. The PMOS tail diode charges its 4 pF of gate from 10 uA, so after power-up it settles within 10 mV at 0.49 to 0.54 us from the start of a 100 ns supply ramp (tt, ss_hot and ff_cold), inside the 32-cycle bias wait.

The walk is now 27 mV at ff_cold, 32 mV at tt and 74 mV at ss_hot (pump bench, each corner). With both switches idle the cp draws 0.64 mW at code 3 and 0.73 mW at code 7 at tt (operating point), against 0.20 and 0.28 mW before.

A run still delivers 7 to 24% less charge into the filter than the static currents predict over the same vcp waveform. The shortfall is larger for runs that drive vcp further out of the window. With 1 ns errors it is 3 to 24% at tt with either amplifier, so it is not caused by the dummy node. We have not separated its causes. The likely ones are the capacitance of ps and ns following vcp (see the note on charge loss) and the cp's own capacitance on vcp, which the filter netlist does not contain. The loop model should therefore take the long-pulse gain from this bench (long_pulses in clockgen.pump), not from the static table alone.

# Dummy node walked away during long pulses

During a relock with a large error one switch of the pump stays on for many nanoseconds, and the idle half of the pump then draws its whole current from the dummy node. The first replica amplifier had 10 uA tails and could move only about 20 uA, against 96 uA at code 7. In the pump bench (pump_pulses.sp, runs of 8 ns errors at code 7 into the real filter) the dummy node stood 650 mV from vcp at the start of a comparison at tt, and fell to about 0.05 V during up runs, so the idle sink left saturation. The charge of a run fell 14 to 30% short of what the static currents give over the same vcp waveform.

- We raised both OTA tails to 130 uA, so one OTA alone can source or sink the top current at either end of the window. The loads were widened to keep their Vgs near 0.65 V at that current, and the input pairs were doubled for gm.
- The dummy capacitor went from about 3.4 pF to 0.85 pF. With the stronger amplifier the node follows vcp within about 30 mV by the next comparison instead of about 100 mV.
- The large tail gates first shared ib_amp and na with the preset buffer. Their drain swing kicked the buffer's bias during hold, and preset_spread rose from 0.13 to 4.3 mV at tt. The tails now have diodes of their own, and preset_spread is 0.04 mV at tt and 2.3 mV at ss_hot.

The walk is now 27 mV at ff_cold, 32 mV at tt and 74 mV at ss_hot (pump bench, each corner). The pump draws about 0.61 mW at code 3 at tt, against 0.20 mW before.

A run still delivers 8 to 24% less charge than the static currents predict. This remains after the repair and grows as vcp is driven further out of the window. The cause is the capacitance of ps and ns following vcp, which is described under charge loss. The loop model should therefore take the long-pulse gain from this bench (long_pulses in clockgen.pump), not from the static table alone.

# Loop model: 1 ns static error from the d_cosim delay

- With the ring clock fixed, the fixed-code run at tt settled to a steady -1.0 ns phase error at the logged edges.
- Cause: d_cosim delays every output by its `delay` parameter, 1 ns unless set, so the PFD saw fb 1 ns after the time Icarus logged it, and the loop locked the late copy to ref.
- Setting the delay to 1 ps ended the run with "time reversal in Icarus Shim VPI": ngspice rejected an analog step after Icarus had already advanced past it.
- Fix: the delay is 100 ps, more than the largest step (31 ps). The divider's own delay is shortened by 100 ps, and the event log is shifted by 100 ps to the times that ngspice sees. The run then settled to within 20 ps.

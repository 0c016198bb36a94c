# Hold preset too slow from the top of the range

The first preset path was a class AB follower pair with about 10 uA standing current, always on, and pass gates of standard devices at W = 1 (NMOS) and 2 um (PMOS). In the preset bench (hold*_tt.sp, tt) it moved C1 only from 0.3 to 0.74 V in 80 ns, against a target of 10 mV from vpre.

- The follower sagged by 0.2 V under the 0.5 mA that C1 draws through the switch at the start, and recovered only as the current fell.
- The standard PMOS of the pass gate has a threshold near 1 V here, so between 0.8 and 1.5 V only the NMOS conducted, and that with body effect. From 1.5 V the gate was near 2.7 kohm.

We made the buffer run only in hold, which lets it stand at about 200 uA without touching the running budget, and changed the pass gates to low-threshold devices. That gave 1 mV from 0.3 V but still 6 mV from 1.5 V at tt and 19 mV at ss_hot (holdhi_ss_hot.sp), where the pass gate was near 1.7 kohm at 0.75 V. Doubling the pass gates (NMOS 4 um, PMOS 8 um, about 1 kohm at ss_hot) brought ss_hot to 0.8 mV from 1.5 V.

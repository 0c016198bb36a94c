# Ring: bias filters unsettled after a fast power-up

The ring's mirror gates sit behind RC filters (ibf, 250 kohm and 1.6 pF to vdd, and nbf, 250 kohm and 1.6 pF to vss
with about 3 pF of sink gates), and a switch across each resistor was to settle them while the ring is stopped
(note "Ring: quiet bias references and their filters"). After a fast supply ramp they were far from settled when the
controller started the band sweep, about 0.72 us after the ramp.

## Failure

- Bench `coldstart` (note "Cold-start bench: the ring's references after a fast power-up"), commit 3763cbe,
  extracted compact core: the tuning current at ring_en was 0.42, 1.6 and 0.07% of a settled start's at tt, ss_hot
  and ff_cold and 0.0006% at ss, -40 C and 1.71 V, and reached 90% only 4.2 to 6.6 us after the ramp. Row
  cold_start_windows read 99.99 to 100% at every one of them, against at most 0.5%.
- Cause, seen in schematic decks of the references alone (stages held off, rail at 1.0 V, vtune 0.836 V, ring_en at
  0.72 us):
  - ibf's plates go to vdd, so ibf rises with the ramp and starts at vdd. The switch across xrib was a pfet on run,
    whose gate at 0 V leaves it off with ibf and ib_ring near 0.5 V. ibf could fall only through xrib's 250 kohm.
    At ring_en it stood at 0.636 V against 0.497 V settled (tt).
  - Until ibf has fallen, xnref gives nb no current, and nbf starts at 0 V. At ring_en nbf stood at 0.216 V against
    0.741 V, and from then on it charges through xrnb with a time constant of about 1.2 us.
  - The controller's 32-cycle bias wait covers the beta multiplier (bias_settling 0.09 to 0.17 us), not the filters.

## Attempts

Tuning current at ring_en against the operating point's, same schematic decks:

| Circuit | tt | ss_hot | ff_cold | ss, -40 C, 1.71 V |
|---|---|---|---|---|
| as drawn | 0.33% | 0.76% | 0.10% | 0.00% |
| nfet switch on run_b across xrib | 94.41% | 68.96% | 99.64% | 0.00% |
| and a start-up kick on each filtered gate | 99.96% | 97.24% | 100.00% | 93.25% |
| and an lvt switch of 1.68 um across xrnb | 100.00% | 99.95% | 100.00% | 100.00% |
| and its dummy, with the switch across xrib at 0.42 um (commit 55189bb) | 100.00% | 99.92% | 100.00% | 99.99% |
| and a 12 um pfet on run across xrnb in place of the dummy (commit 260b9e5) | 100.00% | 99.91% | 100.00% | 99.99% |

- The nfet switch settles ibf by 0.4 us at tt, but each diode moves its filtered gate only with its 10 uA reference
  (6.5 uA at ss and -40 C) from the side where the diode is off. That slews 2.5 pF by 1.3 V and then 4.8 pF by
  0.74 V, one after the other, which takes 0.3 to 1.1 us once the bias has settled.
- With the kicks, nb reached its level in time but nbf lagged it by 2 to 5 mV at ss_hot and at ss, -40 C, through
  the 0.42 um switch with about 0.25 V of overdrive.
- The 1.68 um lvt switch opened with 0.35 to 0.49 mV of channel charge on nbf, which left the tuning current 0.19 to
  0.33% low over band 0's count window after a start from a settled bias (it was 0.04% before). A 0.84 um lvt
  dummy on run beside it left 0.11 to 0.18 mV, and a 1.26 um dummy 0.006 to 0.015 mV. The switch across xrib went
  back to 0.42 um, which settles ibf as fast.
- The dummy, with its source and drain both on nbf, broke the operating point of the larger decks at ff_cold. In the
  clean-clone run of commit d607bfd the switch box reset bench's low run and the sweep count deck failed dynamic
  gmin, true gmin and source stepping, and the transient op that ngspice falls back to dropped the .ic of the switch
  box's delay node, so the reset bench found no delayed clear. On that extraction both operating points converged
  with the dummy taken out, and not with a 1 Tohm rshunt, stronger sense loads or nodesets on the start-up. A pfet
  from nb to nbf on run does the dummy's work without the shorted device: it is weakly on while the ring is
  stopped and off while it runs, and its gate overlap pushes nbf up where xbnb's channel charge pulls it down. At
  12 um nbf moves by 0.058, -0.017 and 0.148 mV when the ring starts, and band 0's window current by +0.003, -0.065
  and +0.063% (tt, ff_cold, ss_hot), where 2 and 4 um left -0.25 to -0.41 mV.

## Fix

- While the ring is stopped a kick device pulls each filtered gate towards its level: a pfet of about 90 uA lifts
  nbf, and an nfet of about 50 uA pulls ibf down. Each stops when a sense device of its diode's geometry, loaded
  by about 0.5 uA, turns on. That is at a twentieth of the diode's current, so the sense level tracks the diode
  over the corners and lies 130 mV or more short of the level. DC sweeps of the sense stages put the nbf kick's
  stop at 0.48 to 0.62 V (nb settles at 0.73 to 0.76 V) and the ibf kick's at 0.55 to 0.81 V (ibf settles at 0.37
  to 0.52 V), at tt, ss_hot, ff_cold, ss -40 C 1.71 V, ff 105 C 1.71 V and tt -40 C 1.89 V. The diode brings the
  gate the rest of the way through the shorting switch.
- The switch across xrib is a 0.42 um nfet on run_b, and the one across xrnb an lvt nfet of 1.68 um with a 12 um
  pfet on run beside it.
- While the ring runs, the sense loads are off, the sense devices carry no current and both kicks are off. In the
  schematic decks the running ring's rail current moved by under 0.07% at tt, ss_hot, ff_cold and ff 105 C 1.71 V.
- A supply ramp of 10 us, with ring_en 0.7 us after it, left the current within 0.01% at ring_en at tt, ss -40 C
  and ff 105 C.

## Results on the drawn ring

Bench `coldstart` on the extraction of the drawing with the start-up, the pfet across xrnb, and run and run_b kept
apart from the filtered gates (commit 3f7e4d3 at tt, ss_hot and ff_cold, its merge f6df236 at ss, -40 C and 1.71 V):

| Figure | tt | ss_hot | ff_cold | ss, -40 C, 1.71 V |
|---|---|---|---|---|
| window_current_error_pct (row cold_start_windows, at most 0.5) | 0.0004 | 0.053 | 0.00002 | 0.0044 |
| start_kick_pct (row ring_start_current, at most 0.5) | 0.124 | 0.167 | 0.054 | 0.191 |
| enable_current_pct | 100 | 99.92 | 100 | 100 |

The start kick is mostly the drawn wiring from run and run_b onto ibf, nbf and nb, which gave 1.2 to 1.8% before
they were kept apart (note "Ring layout: the filter start-up"). The operating points of the sweep count and switch
box reset decks at ff_cold converge by dynamic gmin stepping on this drawing, but narrowly: with the pfet's nb side
listed as its drain in the extraction, dynamic gmin stepping failed again (same note).

The extracted ring with its phase buffer, band 0 and vtune at 0.836 V, from the same 20 ns ramp with ring_en at
0.73 us (decks run outside the benches on the extraction of commit f6df236): p0 runs from the first nanoseconds
after ring_en, and over 10 to 160 ns and 160 to 300 ns after it the cold start runs within 0.002% of a start from
the operating point at tt and within 0.005% at ss, -40 C and 1.71 V.

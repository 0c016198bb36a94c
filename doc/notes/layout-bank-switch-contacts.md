# Ring layout: off-grid contacts and close pads

- The bank switches, drawn as two fingers, have fingers of 0.915 um for unit 7. Their contact row was centred off the 5 nm grid, and snapping drew licon and mcon 0.175 um wide (licon.1, ct.1_a, mcon.2 in both decks). Fix: the contact rows of parts.contact_column and tap_strip start on the grid.
- Two drops of one net landing 0.4 um apart on a channel track left 0.08 um between their via pads (met1.2, met2.2), and a met3 bridge narrower than the 0.5 um pads left a notch (met3 space). Fix: such pads are bridged at the pads' full size.
- Switch-line tracks at 0.4 um pitch put the spoke vias 0.08 um apart at the tile edge, and the decoder's first met2 columns up to the loops crossed the V-to-I's supply spokes. Fix: the tracks went back to 0.5 um, and the decoder reaches the loops on met4 lanes.

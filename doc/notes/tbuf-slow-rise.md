# Tile-clock buffer: rise time too close to the limit

- Seen in the buffer bench at tt, 800 MHz, 100 fF. The first taper (last stage 6 um nfet and 14 um pfet) gave a rise of 98 ps (10 to 90%) and a fall of 74 ps, against a 100 ps limit, so ss_hot would have failed.
- Fix: the last stage went to 7 um and 20 um and the stages before it were scaled to keep a fanout near three. Rise and fall became 72 and 66 ps at tt and 88 and 86 ps at ss_hot, the duty error 0.17% at tt, and the power 0.47 mW.
- Run: tbuf bench at tt and ss_hot, 800 MHz.

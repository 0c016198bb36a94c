# Phase buffer: quadrature spacing error with mismatch

- The quadrature row (at most 10 ps, worst over ten mismatch samples at 800 MHz) is missed at every corner. The quadrature bench gave 10.3 to 27.3 ps at tt and 9.3 to 26.8 ps at ss_hot, and 11.9 to 30.8 ps at ff_cold (`signoff sim signoff/clockgen.toml quad --samples 10` at each corner, schematic with estimated wire loads; the tt and ss_hot runs were made before the bench's operating point moved its held ring nodes from 0.7 to 0.5 vdd). Only one sample of thirty (ss_hot, 4) stayed under 10 ps. A sample keeps much the same error at every corner (seed 1: 27.3, 26.8 and 30.8 ps at tt, ss_hot and ff_cold), so the mismatch, not the corner, sets it. With mismatch off the spacing bench gives 1.4 ps at tt.
- Almost all of the error lies in the phase buffer, not in the ring. In runs of the loaded ring at band 5 and 0.85 V (tt), the differential crossings of o0 and o180, and of o90 and o270, lay within 2.8 ps of even quarters with seed 1 and within 1.6 ps with seed 2, while p0 to p270 were off by up to 29 ps and 21 ps.
- Most of each sample's error is the duty of one buffer pair. p0 and p180 come from one pair and p90 and p270 from the other, and the weak latch makes each output rise as its partner falls. So p0 to p180 (and p90 to p270) differs from half a period by the pair's duty error, which reached -30.6 ps (tt, sample 5) and +24.2 ps (tt, sample 1). A latch with mismatched devices switches at different input differences in the two directions.
- The devices that set it are small. With the kit's mismatch model, the first inverters have sigma(Vt) of about 20 mV (nfet 1.0/0.15 um, with the kit's small-device factors) and 16 mV (pfet 0.9/0.15 um), and the latch devices 44 mV (nfet 0.5/0.15 um) and 21 mV (pfet). The ring nodes cross with a slope of 5.8 mV/ps and their difference with twice that (tt, band 5), so tens of millivolts of offset become 10 to 30 ps.

## What would mend it

The phase buffer and the ring's sizes belong to their own blocks, so these are proposals. None of them has been simulated yet.

- Give the first inverters and the latch four times the area at the same W/L (first nfet 2.0/0.3 um, first pfet 1.8/0.3 um, latch 1.0/0.3 um). By the kit's mismatch model that takes sigma(Vt) of the first nfet from 20 to 6 mV and of the latch nfet from 44 to 11 mV, and halves it for the pfets, which would leave between a third and a half of the error, or about 9 to 15 ps in the worst sample seen here. The ring node load rises by about 7 fF, so the bands must be re-centred.
- A differential first stage (a pair with a tail current, comparing ia with ib) would put the offset on one pair of devices that can be sized for matching while the ring node sees one gate.
- Faster edges at the buffer inputs help in proportion, because the error is offset divided by slope.
- Each change must be checked with the quadrature bench at all three corners and the spacing bench for the systematic part.

## Outcome

We widened the first stage and lengthened the latch (note "Phase buffer: sizing for quadrature under mismatch"). The
quadrature bench then gave 5.62, 4.87 and 5.90 ps worst over ten samples at tt, ss_hot and ff_cold on the
extracted ring.

# Ring: slow start from all nodes at zero

- With uic and every node at 0 V (st_uic_b7_tt), ib_ring is first pulled close to vdd through the large gate capacitance of the mirrors. The 10 uA sink then needs about 30 ns to bring the mirrors on, and the rail stays near 0.1 V until it has.
- en reaches stage 0 through an RC of about 1 ns, so during power-up stage 0 is held with o0 low and o180 high. Once the rail rises, the ring starts in its intended mode. The first edge came at 31 ns.
- We left this as it is, because in the product the bias block itself needs up to 0.5 us to settle, and the ring is not used before that.
- The bias filters added later needed several microseconds more after such a start, which the controller's bias wait did not cover (note "Ring: bias filters unsettled after a fast power-up").

# Filter bench: pole-zero analysis unusable with the ring as load

- The first filter bench used ngspice's pz analysis from the pump output to vtune. With KLU on it stopped at once ("Pole/zero analysis is not (yet) supported with 'option KLU'"). Without KLU, at tt with the stopped ring as the vtune load, it returned several hundred roots between 0 Hz and 5 GHz, mostly from the ring's devices, and the filter's zero and poles could not be picked out.
- Fix: the bench fits Z(s) = K (1 + s/wz) / (s (1 + a1 s + a2 s^2)) to the AC transimpedance by weighted linear least squares, with frequency and gain normalised. On the tt run it gives the zero at 0.67 MHz and the poles at 16.9 and 169 MHz, and a unit test checks the fit against the exact roots of the network.

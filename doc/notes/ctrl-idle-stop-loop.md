# Controller: a disabled controller cycled between idle and stop

- Found while reading the sequencer against the self-test. With the enable bit clear and the output already stopped, idle went to the stop state whenever sw_rst_b was low, which is the stopped condition itself, so the two states alternated every cycle.
- Nothing reached the outputs, because stop found en low and sw_rst_b low and returned at once, but STATUS showed a changing state and the loop would have hidden a real hang.
- Fix: idle asks for a stop only while en is high or sw_rst_b is released. The self-test now clears the enable bit while locked and checks that the controller stays idle with the output closed.

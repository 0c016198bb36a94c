# Switch box reset bench: en too early for the ring at ss_hot

- With en moved from 30 to 20 ns after the ring starts, the clean-clone run of commit fa1d6a2 stopped the bench at
  ss_hot: the ring made fewer than the ten rising edges before en that the bench asks for, so reset_quiet and
  reset_release had no value there. The change had been run at tt only.
- en is back at 30 ns after the ring starts. `signoff sim` of the bench at ss_hot then gave 15 ring edges before en,
  reset_quiet 0 and reset_release 27, with the reset decks at the 500 ps gear step.

* Every transient must give a maximum step of 1 ps or less. The default chgtol (1e-14 C) lies far above
* the charge on any node here, so the truncation-error control never shortens a step and the maximum
* step alone sets the accuracy. KLU and the 1 Gohm shunt change no figure, and the larger decks find no
* operating point at ff without them.
.option klu rshunt=1e9 method=trap

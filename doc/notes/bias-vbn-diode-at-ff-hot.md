# Leak ratio off by 20 % at ff_hot

At ff_hot the lv NMOS carries 1 nA at a gate voltage of only 10-50 mV for almost any
geometry, because long halo devices have a lower threshold than short ones. The vbn diode
then runs with a drain voltage of about 1.5 U_T, below saturation, while every copy of it
runs saturated. Each copy carried about 1.2-1.3 times its ratio, and the leak reached
1.37 nA at mem = 0.5 V.

Fix, in part: the diode is ten fingers of the leak device (0.3 um x 30 um) at a low
density, which raises vbn to about 50 mV at ff_hot, and the leak's drain-shift fix (see
the leak note) removed the rest of the margin loss. The leak now reads 1.17-1.24 nA at
ff_hot against 0.93-1.00 nA elsewhere. The ratio error itself remains at ff_hot. A
level-shifted diode would remove it but adds a feedback loop and a start-up row.

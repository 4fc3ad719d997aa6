* run at tt, 3.78 V, 125 C
* Head of the deck that signoff sim wrote for the dc bench, with the kit's
* model lines left out; the runs beside it are that run's own.
.option seed=1
.temp 125.0
.param vdd=3.78
.include cells.spice

* run at tt
.lib x
.option seed=7 method=gear reltol=1e-4
.include cells.spice

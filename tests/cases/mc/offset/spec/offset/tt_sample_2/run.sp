* run at tt
.lib x
.option seed=2 method=gear reltol=1e-4
.include cells.spice

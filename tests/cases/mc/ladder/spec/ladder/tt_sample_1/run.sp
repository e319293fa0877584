* run at tt
.lib x
.option seed=1 method=gear reltol=1e-4
.include cells.spice

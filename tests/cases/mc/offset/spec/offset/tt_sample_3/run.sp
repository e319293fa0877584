* run at tt
.lib x
.option seed=3 method=gear reltol=1e-4
.include cells.spice

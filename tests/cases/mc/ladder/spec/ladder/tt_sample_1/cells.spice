* The cells of bench ladder
* core, extracted by Magic
.subckt core A
.ends
* comparator

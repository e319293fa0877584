* The cells of bench offset
* comparator
.subckt comparator A
.ends
* sg13g2_buf_1

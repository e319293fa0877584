* The cells of bench monitor
* core, extracted by Magic
* pulse_conv

// d_cosim wrapper of the controller: one input vector, outputs in two vectors under 32 bits
//
// ngspice's Verilator shim builds bit masks with a 32-bit int, so a port wider than 31 bits
// loses its upper bits. The outputs are therefore split into a status and a code vector.

module controller_cosim (
    input  logic [18:0] din,
    output logic [18:0] dstat,
    output logic [20:0] dcode
);

    controller core (
        .CLK        (din[0]),
        .RST_N      (din[1]),
        .GO         (din[2]),
        .CAL        (din[3]),
        .T          (din[18:4]),
        .SEL        (dstat[7:0]),
        .PHASE      (dstat[9:8]),
        .SKEW       (dstat[15:10]),
        .RANGE_ERR  (dstat[16]),
        .CAL_ERR    (dstat[17]),
        .DONE       (dstat[18]),
        .CODE_REF   (dcode[6:0]),
        .CODE_DATA  (dcode[13:7]),
        .CODE_CLOCK (dcode[20:14])
    );

endmodule

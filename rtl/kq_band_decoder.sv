// kudu-quad band decoder

module kq_band_decoder (
    input  logic [2:0] band,
    output logic [6:0] en,
    output logic [6:0] en_b
);

    // Thermometer code, one segment per step
    always_comb begin
        for (int segment = 0; segment < 7; segment++) begin
            en[segment] = (band > 3'(segment));
        end
    end

    // Complements for the pmos switches
    assign en_b = ~en;

endmodule

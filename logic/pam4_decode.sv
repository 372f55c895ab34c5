// PAM4 thermometer decode
module pam4_decode (
    input  logic [2:0] thermo,
    output logic [1:0] gray,
    output logic       bubble
);
    assign bubble = (thermo[1] & ~thermo[0]) | (thermo[2] & ~thermo[1]);
    assign gray = {thermo[1], thermo[0] & ~thermo[2]};
endmodule

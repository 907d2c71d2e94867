// delayline: behavioural model of the 8-slot rotating sample bank (oddtap-sizer, generated).
// Pins are analog: the model keeps voltages as reals.  The environment sets vin_v (the voltage on
// vin); slot k samples it when s<k> falls while sin is high; tap<k> then reads tap_v(k) =
// GAIN*(sample - VMID) + VMID + OFFSET until slot k samples again.  A sample taken with sin low
// (the input switch off: the bus sits at vdd) is marked invalid.
`timescale 1ns/1ps
module delayline #(parameter real GAIN = 0.8221, parameter real OFFSET = -0.1238, parameter real VMID = 0.6499999999999999) (
    input wire vin, input wire sin,
    input wire s0, input wire s1, input wire s2, input wire s3, input wire s4, input wire s5, input wire s6, input wire s7,
    output wire tap0, output wire tap1, output wire tap2, output wire tap3, output wire tap4, output wire tap5, output wire tap6, output wire tap7,
    input wire ibias, inout wire vdd, inout wire vss);
    real vin_v = 0.0;
    real held [0:7];
    reg valid [0:7];
    integer i;
    initial for (i = 0; i < 8; i = i + 1) begin held[i] = 0.0; valid[i] = 1'b0; end
    task sample(input integer k); begin held[k] = vin_v; valid[k] = (sin === 1'b1); end endtask
    always @(negedge s0) sample(0);
    always @(negedge s1) sample(1);
    always @(negedge s2) sample(2);
    always @(negedge s3) sample(3);
    always @(negedge s4) sample(4);
    always @(negedge s5) sample(5);
    always @(negedge s6) sample(6);
    always @(negedge s7) sample(7);
    function real tap_v(input integer k); tap_v = GAIN*(held[k] - VMID) + VMID + OFFSET; endfunction
    assign tap0 = 1'bz;
    assign tap1 = 1'bz;
    assign tap2 = 1'bz;
    assign tap3 = 1'bz;
    assign tap4 = 1'bz;
    assign tap5 = 1'bz;
    assign tap6 = 1'bz;
    assign tap7 = 1'bz;
endmodule

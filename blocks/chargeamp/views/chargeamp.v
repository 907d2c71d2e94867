// chargeamp: behavioural model of the CDS charge amplifier (oddtap-sizer, generated).
// sum carries the charge Q (C) the taps deliver in the amplify phase; out in volts.
`timescale 1ns/1ps
module chargeamp (
    input real sum, output real out, input real vcm, input real vref,
    input wire rst, input wire az, input wire amp, inout wire vdd, inout wire vss);
    parameter real CF = 4.62704e-12;      // feedback capacitor (F)
    parameter real GAIN = 0.998145;   // 1 - 1/(beta A_0), hand analysis
    real q;
    initial q = 0.0;
    always @(posedge amp) q = sum;
    assign out = (az === 1'b1) ? vref : vref - GAIN*q/CF;
endmodule

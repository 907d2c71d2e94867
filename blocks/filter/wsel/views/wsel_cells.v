module wsel (az,
    rclk,
    q,
    slot,
    w);
 input az;
 output rclk;
 output [8:0] q;
 input [2:0] slot;
 input [71:0] w;

 wire azn;
 wire \hi[0] ;
 wire \hi[1] ;
 wire \hi[2] ;
 wire \hi[3] ;
 wire \hi[4] ;
 wire \hi[5] ;
 wire \hi[6] ;
 wire \hi[7] ;
 wire \hi[8] ;
 wire \lo[0] ;
 wire \lo[1] ;
 wire \lo[2] ;
 wire \lo[3] ;
 wire \lo[4] ;
 wire \lo[5] ;
 wire \lo[6] ;
 wire \lo[7] ;
 wire \lo[8] ;
 wire \s[0] ;
 wire \s[1] ;
 wire \s[2] ;
 wire \sn[0] ;
 wire \sn[1] ;
 wire \sn[2] ;

 sky130_fd_sc_hd__clkinv_2 ub_rclk0 (.A(az),
    .Y(azn));
 sky130_fd_sc_hd__clkinv_16 ub_rclk1 (.A(azn),
    .Y(rclk));
 sky130_fd_sc_hd__clkinv_8 ub_s0 (.A(\sn[0] ),
    .Y(\s[0] ));
 sky130_fd_sc_hd__clkinv_4 ub_s1 (.A(\sn[1] ),
    .Y(\s[1] ));
 sky130_fd_sc_hd__clkinv_2 ub_s2 (.A(\sn[2] ),
    .Y(\s[2] ));
 sky130_fd_sc_hd__clkinv_1 ui_s0 (.A(slot[0]),
    .Y(\sn[0] ));
 sky130_fd_sc_hd__clkinv_1 ui_s1 (.A(slot[1]),
    .Y(\sn[1] ));
 sky130_fd_sc_hd__clkinv_1 ui_s2 (.A(slot[2]),
    .Y(\sn[2] ));
 sky130_fd_sc_hd__mux4_2 um_hi0 (.A0(w[36]),
    .A1(w[45]),
    .A2(w[54]),
    .A3(w[63]),
    .S0(\s[0] ),
    .S1(\s[1] ),
    .X(\hi[0] ));
 sky130_fd_sc_hd__mux4_2 um_hi1 (.A0(w[37]),
    .A1(w[46]),
    .A2(w[55]),
    .A3(w[64]),
    .S0(\s[0] ),
    .S1(\s[1] ),
    .X(\hi[1] ));
 sky130_fd_sc_hd__mux4_2 um_hi2 (.A0(w[38]),
    .A1(w[47]),
    .A2(w[56]),
    .A3(w[65]),
    .S0(\s[0] ),
    .S1(\s[1] ),
    .X(\hi[2] ));
 sky130_fd_sc_hd__mux4_2 um_hi3 (.A0(w[39]),
    .A1(w[48]),
    .A2(w[57]),
    .A3(w[66]),
    .S0(\s[0] ),
    .S1(\s[1] ),
    .X(\hi[3] ));
 sky130_fd_sc_hd__mux4_2 um_hi4 (.A0(w[40]),
    .A1(w[49]),
    .A2(w[58]),
    .A3(w[67]),
    .S0(\s[0] ),
    .S1(\s[1] ),
    .X(\hi[4] ));
 sky130_fd_sc_hd__mux4_2 um_hi5 (.A0(w[41]),
    .A1(w[50]),
    .A2(w[59]),
    .A3(w[68]),
    .S0(\s[0] ),
    .S1(\s[1] ),
    .X(\hi[5] ));
 sky130_fd_sc_hd__mux4_2 um_hi6 (.A0(w[42]),
    .A1(w[51]),
    .A2(w[60]),
    .A3(w[69]),
    .S0(\s[0] ),
    .S1(\s[1] ),
    .X(\hi[6] ));
 sky130_fd_sc_hd__mux4_2 um_hi7 (.A0(w[43]),
    .A1(w[52]),
    .A2(w[61]),
    .A3(w[70]),
    .S0(\s[0] ),
    .S1(\s[1] ),
    .X(\hi[7] ));
 sky130_fd_sc_hd__mux4_2 um_hi8 (.A0(w[44]),
    .A1(w[53]),
    .A2(w[62]),
    .A3(w[71]),
    .S0(\s[0] ),
    .S1(\s[1] ),
    .X(\hi[8] ));
 sky130_fd_sc_hd__mux4_2 um_lo0 (.A0(w[0]),
    .A1(w[9]),
    .A2(w[18]),
    .A3(w[27]),
    .S0(\s[0] ),
    .S1(\s[1] ),
    .X(\lo[0] ));
 sky130_fd_sc_hd__mux4_2 um_lo1 (.A0(w[1]),
    .A1(w[10]),
    .A2(w[19]),
    .A3(w[28]),
    .S0(\s[0] ),
    .S1(\s[1] ),
    .X(\lo[1] ));
 sky130_fd_sc_hd__mux4_2 um_lo2 (.A0(w[2]),
    .A1(w[11]),
    .A2(w[20]),
    .A3(w[29]),
    .S0(\s[0] ),
    .S1(\s[1] ),
    .X(\lo[2] ));
 sky130_fd_sc_hd__mux4_2 um_lo3 (.A0(w[3]),
    .A1(w[12]),
    .A2(w[21]),
    .A3(w[30]),
    .S0(\s[0] ),
    .S1(\s[1] ),
    .X(\lo[3] ));
 sky130_fd_sc_hd__mux4_2 um_lo4 (.A0(w[4]),
    .A1(w[13]),
    .A2(w[22]),
    .A3(w[31]),
    .S0(\s[0] ),
    .S1(\s[1] ),
    .X(\lo[4] ));
 sky130_fd_sc_hd__mux4_2 um_lo5 (.A0(w[5]),
    .A1(w[14]),
    .A2(w[23]),
    .A3(w[32]),
    .S0(\s[0] ),
    .S1(\s[1] ),
    .X(\lo[5] ));
 sky130_fd_sc_hd__mux4_2 um_lo6 (.A0(w[6]),
    .A1(w[15]),
    .A2(w[24]),
    .A3(w[33]),
    .S0(\s[0] ),
    .S1(\s[1] ),
    .X(\lo[6] ));
 sky130_fd_sc_hd__mux4_2 um_lo7 (.A0(w[7]),
    .A1(w[16]),
    .A2(w[25]),
    .A3(w[34]),
    .S0(\s[0] ),
    .S1(\s[1] ),
    .X(\lo[7] ));
 sky130_fd_sc_hd__mux4_2 um_lo8 (.A0(w[8]),
    .A1(w[17]),
    .A2(w[26]),
    .A3(w[35]),
    .S0(\s[0] ),
    .S1(\s[1] ),
    .X(\lo[8] ));
 sky130_fd_sc_hd__mux2_1 um_q0 (.A0(\lo[0] ),
    .A1(\hi[0] ),
    .S(\s[2] ),
    .X(q[0]));
 sky130_fd_sc_hd__mux2_1 um_q1 (.A0(\lo[1] ),
    .A1(\hi[1] ),
    .S(\s[2] ),
    .X(q[1]));
 sky130_fd_sc_hd__mux2_1 um_q2 (.A0(\lo[2] ),
    .A1(\hi[2] ),
    .S(\s[2] ),
    .X(q[2]));
 sky130_fd_sc_hd__mux2_1 um_q3 (.A0(\lo[3] ),
    .A1(\hi[3] ),
    .S(\s[2] ),
    .X(q[3]));
 sky130_fd_sc_hd__mux2_1 um_q4 (.A0(\lo[4] ),
    .A1(\hi[4] ),
    .S(\s[2] ),
    .X(q[4]));
 sky130_fd_sc_hd__mux2_1 um_q5 (.A0(\lo[5] ),
    .A1(\hi[5] ),
    .S(\s[2] ),
    .X(q[5]));
 sky130_fd_sc_hd__mux2_1 um_q6 (.A0(\lo[6] ),
    .A1(\hi[6] ),
    .S(\s[2] ),
    .X(q[6]));
 sky130_fd_sc_hd__mux2_1 um_q7 (.A0(\lo[7] ),
    .A1(\hi[7] ),
    .S(\s[2] ),
    .X(q[7]));
 sky130_fd_sc_hd__mux2_1 um_q8 (.A0(\lo[8] ),
    .A1(\hi[8] ),
    .S(\s[2] ),
    .X(q[8]));
endmodule

module clkdig (amp,
    az,
    clk,
    p1,
    p2,
    rst,
    rst_n,
    sin,
    sin_n,
    wld,
    s,
    s_n,
    slot);
 output amp;
 output az;
 input clk;
 output p1;
 output p2;
 output rst;
 input rst_n;
 output sin;
 output sin_n;
 output wld;
 output [7:0] s;
 output [7:0] s_n;
 output [2:0] slot;

 wire _000_;
 wire _001_;
 wire _002_;
 wire _003_;
 wire _004_;
 wire _005_;
 wire _006_;
 wire _007_;
 wire _008_;
 wire _009_;
 wire _010_;
 wire _011_;
 wire _012_;
 wire _013_;
 wire _014_;
 wire _015_;
 wire _016_;
 wire _017_;
 wire _018_;
 wire _019_;
 wire _020_;
 wire _021_;
 wire _022_;
 wire _023_;
 wire _024_;
 wire _025_;
 wire _026_;
 wire _027_;
 wire _028_;
 wire _029_;
 wire _030_;
 wire _031_;
 wire _032_;
 wire _033_;
 wire _034_;
 wire _035_;
 wire _036_;
 wire _037_;
 wire _038_;
 wire _039_;
 wire _040_;
 wire _041_;
 wire _042_;
 wire _043_;
 wire _044_;
 wire _045_;
 wire _046_;
 wire _047_;
 wire _048_;
 wire _049_;
 wire _050_;
 wire _051_;
 wire _052_;
 wire _053_;
 wire _054_;
 wire _055_;
 wire _056_;
 wire _057_;
 wire _058_;
 wire _059_;
 wire _060_;
 wire _061_;
 wire _062_;
 wire _063_;
 wire _064_;
 wire _065_;
 wire _066_;
 wire _067_;
 wire _068_;
 wire _069_;
 wire _070_;
 wire _071_;
 wire _072_;
 wire _073_;
 wire _075_;
 wire _076_;
 wire _077_;
 wire _078_;
 wire _079_;
 wire _080_;
 wire _081_;
 wire _082_;
 wire _083_;
 wire _084_;
 wire amp_q;
 wire az_q;
 wire \n[0] ;
 wire \n[1] ;
 wire \n[2] ;
 wire \n[3] ;
 wire \n[4] ;
 wire \n[5] ;
 wire \nn[0] ;
 wire \nn[2] ;
 wire \nn[3] ;
 wire p1_q;
 wire p2_q;
 wire rst_q;
 wire \sl[0] ;
 wire \sl[1] ;

 sky130_fd_sc_hd__inv_1 _085_ (.A(s[4]),
    .Y(s_n[4]));
 sky130_fd_sc_hd__inv_1 _086_ (.A(s[3]),
    .Y(s_n[3]));
 sky130_fd_sc_hd__inv_1 _087_ (.A(s[2]),
    .Y(s_n[2]));
 sky130_fd_sc_hd__inv_1 _088_ (.A(s[0]),
    .Y(s_n[0]));
 sky130_fd_sc_hd__inv_1 _089_ (.A(s[1]),
    .Y(s_n[1]));
 sky130_fd_sc_hd__inv_1 _090_ (.A(sin),
    .Y(sin_n));
 sky130_fd_sc_hd__inv_1 _091_ (.A(s[7]),
    .Y(s_n[7]));
 sky130_fd_sc_hd__inv_1 _092_ (.A(\n[1] ),
    .Y(_008_));
 sky130_fd_sc_hd__inv_1 _093_ (.A(\n[0] ),
    .Y(\nn[0] ));
 sky130_fd_sc_hd__inv_1 _094_ (.A(_004_),
    .Y(_001_));
 sky130_fd_sc_hd__inv_1 _095_ (.A(s[5]),
    .Y(s_n[5]));
 sky130_fd_sc_hd__inv_1 _096_ (.A(\n[5] ),
    .Y(_000_));
 sky130_fd_sc_hd__nand2_2 _097_ (.A(\n[5] ),
    .B(\n[4] ),
    .Y(_064_));
 sky130_fd_sc_hd__nor2_4 _098_ (.A(\n[2] ),
    .B(_064_),
    .Y(_065_));
 sky130_fd_sc_hd__inv_1 _099_ (.A(_009_),
    .Y(_066_));
 sky130_fd_sc_hd__nor2_2 _100_ (.A(\n[3] ),
    .B(_066_),
    .Y(_067_));
 sky130_fd_sc_hd__nand2_4 _101_ (.A(_065_),
    .B(_067_),
    .Y(_068_));
 sky130_fd_sc_hd__inv_1 _102_ (.A(_068_),
    .Y(_011_));
 sky130_fd_sc_hd__nand3_2 _103_ (.A(_068_),
    .B(_000_),
    .C(_005_),
    .Y(_069_));
 sky130_fd_sc_hd__inv_2 _104_ (.A(_069_),
    .Y(_070_));
 sky130_fd_sc_hd__nand2_1 _105_ (.A(\n[3] ),
    .B(\nn[2] ),
    .Y(_071_));
 sky130_fd_sc_hd__inv_1 _106_ (.A(_071_),
    .Y(_072_));
 sky130_fd_sc_hd__nand2_1 _107_ (.A(_070_),
    .B(_072_),
    .Y(_073_));
 sky130_fd_sc_hd__nand2_1 _109_ (.A(rst_n),
    .B(_002_),
    .Y(_075_));
 sky130_fd_sc_hd__inv_1 _110_ (.A(_075_),
    .Y(_076_));
 sky130_fd_sc_hd__nand2_1 _111_ (.A(_073_),
    .B(_076_),
    .Y(_012_));
 sky130_fd_sc_hd__nand2_4 _112_ (.A(_068_),
    .B(_003_),
    .Y(_077_));
 sky130_fd_sc_hd__nand2_4 _113_ (.A(_077_),
    .B(rst_n),
    .Y(_017_));
 sky130_fd_sc_hd__nor2_4 _114_ (.A(_017_),
    .B(_070_),
    .Y(_015_));
 sky130_fd_sc_hd__inv_1 _115_ (.A(_007_),
    .Y(_078_));
 sky130_fd_sc_hd__nand3_1 _116_ (.A(_068_),
    .B(_078_),
    .C(_072_),
    .Y(_036_));
 sky130_fd_sc_hd__nand2_1 _117_ (.A(_015_),
    .B(_036_),
    .Y(_037_));
 sky130_fd_sc_hd__nand2_1 _118_ (.A(_068_),
    .B(_078_),
    .Y(_038_));
 sky130_fd_sc_hd__nor2_1 _119_ (.A(\nn[2] ),
    .B(\nn[3] ),
    .Y(_039_));
 sky130_fd_sc_hd__nand3_1 _120_ (.A(_038_),
    .B(\n[0] ),
    .C(_039_),
    .Y(_040_));
 sky130_fd_sc_hd__nand2_1 _121_ (.A(_068_),
    .B(_005_),
    .Y(_041_));
 sky130_fd_sc_hd__nor2_1 _122_ (.A(_000_),
    .B(_041_),
    .Y(_042_));
 sky130_fd_sc_hd__nand3_1 _123_ (.A(_040_),
    .B(rst_n),
    .C(_042_),
    .Y(_043_));
 sky130_fd_sc_hd__nand2_1 _124_ (.A(_037_),
    .B(_043_),
    .Y(_013_));
 sky130_fd_sc_hd__xnor2_1 _125_ (.A(slot[2]),
    .B(_010_),
    .Y(_044_));
 sky130_fd_sc_hd__nand2_1 _126_ (.A(_044_),
    .B(rst_n),
    .Y(_014_));
 sky130_fd_sc_hd__nand2_1 _127_ (.A(\sl[0] ),
    .B(slot[1]),
    .Y(_045_));
 sky130_fd_sc_hd__inv_1 _128_ (.A(_044_),
    .Y(_046_));
 sky130_fd_sc_hd__inv_1 _129_ (.A(rst_n),
    .Y(_047_));
 sky130_fd_sc_hd__nor2_2 _130_ (.A(_047_),
    .B(_072_),
    .Y(_048_));
 sky130_fd_sc_hd__nand4_2 _131_ (.A(_069_),
    .B(_077_),
    .C(_046_),
    .D(_048_),
    .Y(_049_));
 sky130_fd_sc_hd__nor2_1 _132_ (.A(_045_),
    .B(_049_),
    .Y(_016_));
 sky130_fd_sc_hd__nand4_1 _133_ (.A(_068_),
    .B(_000_),
    .C(_005_),
    .D(rst_n),
    .Y(_050_));
 sky130_fd_sc_hd__a21oi_1 _134_ (.A1(_038_),
    .A2(\n[0] ),
    .B1(_071_),
    .Y(_051_));
 sky130_fd_sc_hd__or2_1 _135_ (.A(_050_),
    .B(_051_),
    .X(_018_));
 sky130_fd_sc_hd__nand2_1 _136_ (.A(\nn[2] ),
    .B(rst_n),
    .Y(_052_));
 sky130_fd_sc_hd__inv_1 _137_ (.A(_052_),
    .Y(_019_));
 sky130_fd_sc_hd__inv_1 _138_ (.A(\sl[0] ),
    .Y(_053_));
 sky130_fd_sc_hd__nand2_1 _139_ (.A(_053_),
    .B(rst_n),
    .Y(_020_));
 sky130_fd_sc_hd__nand2_1 _140_ (.A(_053_),
    .B(\sl[1] ),
    .Y(_054_));
 sky130_fd_sc_hd__nand4_2 _141_ (.A(_069_),
    .B(_077_),
    .C(_044_),
    .D(_048_),
    .Y(_055_));
 sky130_fd_sc_hd__nor2_1 _142_ (.A(_054_),
    .B(_055_),
    .Y(_021_));
 sky130_fd_sc_hd__inv_1 _143_ (.A(\sl[1] ),
    .Y(_056_));
 sky130_fd_sc_hd__nand2_1 _144_ (.A(_056_),
    .B(_053_),
    .Y(_057_));
 sky130_fd_sc_hd__nor2_1 _145_ (.A(_057_),
    .B(_049_),
    .Y(_022_));
 sky130_fd_sc_hd__nor2_1 _146_ (.A(_045_),
    .B(_055_),
    .Y(_023_));
 sky130_fd_sc_hd__nor2_1 _147_ (.A(_047_),
    .B(_038_),
    .Y(_024_));
 sky130_fd_sc_hd__nor2_1 _148_ (.A(_054_),
    .B(_049_),
    .Y(_025_));
 sky130_fd_sc_hd__nand2_1 _149_ (.A(\n[0] ),
    .B(rst_n),
    .Y(_026_));
 sky130_fd_sc_hd__or2_2 _150_ (.A(slot[1]),
    .B(_053_),
    .X(_058_));
 sky130_fd_sc_hd__nor2_1 _151_ (.A(_058_),
    .B(_055_),
    .Y(_027_));
 sky130_fd_sc_hd__nor2_1 _152_ (.A(_057_),
    .B(_055_),
    .Y(_028_));
 sky130_fd_sc_hd__nand2_1 _153_ (.A(_056_),
    .B(rst_n),
    .Y(_029_));
 sky130_fd_sc_hd__nand2_1 _154_ (.A(_041_),
    .B(rst_n),
    .Y(_030_));
 sky130_fd_sc_hd__nand2_1 _155_ (.A(rst_n),
    .B(\nn[3] ),
    .Y(_059_));
 sky130_fd_sc_hd__inv_1 _156_ (.A(_059_),
    .Y(_031_));
 sky130_fd_sc_hd__nand3b_1 _157_ (.A_N(\n[2] ),
    .B(\n[3] ),
    .C(_006_),
    .Y(_060_));
 sky130_fd_sc_hd__o211ai_1 _158_ (.A1(_060_),
    .A2(_069_),
    .B1(_076_),
    .C1(_073_),
    .Y(_032_));
 sky130_fd_sc_hd__nor2_1 _159_ (.A(_058_),
    .B(_049_),
    .Y(_033_));
 sky130_fd_sc_hd__nand3_1 _160_ (.A(_068_),
    .B(_003_),
    .C(rst_n),
    .Y(_061_));
 sky130_fd_sc_hd__o21ai_1 _161_ (.A1(_036_),
    .A2(_050_),
    .B1(_061_),
    .Y(_062_));
 sky130_fd_sc_hd__nand2_1 _162_ (.A(_040_),
    .B(_042_),
    .Y(_063_));
 sky130_fd_sc_hd__nand2_1 _163_ (.A(_062_),
    .B(_063_),
    .Y(_034_));
 sky130_fd_sc_hd__inv_1 _164_ (.A(_062_),
    .Y(_035_));
 sky130_fd_sc_hd__inv_1 _165_ (.A(s[6]),
    .Y(s_n[6]));
 sky130_fd_sc_hd__ha_1 _166_ (.A(_000_),
    .B(_001_),
    .COUT(_002_),
    .SUM(_003_));
 sky130_fd_sc_hd__ha_1 _167_ (.A(\n[4] ),
    .B(_079_),
    .COUT(_004_),
    .SUM(_005_));
 sky130_fd_sc_hd__ha_1 _168_ (.A(\n[2] ),
    .B(_080_),
    .COUT(_081_),
    .SUM(\nn[2] ));
 sky130_fd_sc_hd__ha_1 _169_ (.A(\nn[0] ),
    .B(\n[1] ),
    .COUT(_006_),
    .SUM(_007_));
 sky130_fd_sc_hd__ha_1 _170_ (.A(\n[0] ),
    .B(_008_),
    .COUT(_009_),
    .SUM(_082_));
 sky130_fd_sc_hd__ha_1 _171_ (.A(\n[0] ),
    .B(\n[1] ),
    .COUT(_080_),
    .SUM(_083_));
 sky130_fd_sc_hd__ha_1 _172_ (.A(\n[3] ),
    .B(_081_),
    .COUT(_079_),
    .SUM(\nn[3] ));
 sky130_fd_sc_hd__ha_1 _173_ (.A(slot[1]),
    .B(_084_),
    .COUT(_010_),
    .SUM(\sl[1] ));
 sky130_fd_sc_hd__ha_1 _174_ (.A(slot[0]),
    .B(_011_),
    .COUT(_084_),
    .SUM(\sl[0] ));
 sky130_fd_sc_hd__dfxtp_1 \amp_q$_SDFF_PN1_  (.D(_035_),
    .Q(amp_q),
    .CLK(clk));
 sky130_fd_sc_hd__dfxtp_1 \az_q$_SDFF_PN1_  (.D(_012_),
    .Q(az_q),
    .CLK(clk));
 sky130_fd_sc_hd__dfxtp_1 \n[0]$_SDFF_PN1_  (.D(_026_),
    .Q(\n[0] ),
    .CLK(clk));
 sky130_fd_sc_hd__dfxtp_1 \n[1]$_SDFF_PN0_  (.D(_024_),
    .Q(\n[1] ),
    .CLK(clk));
 sky130_fd_sc_hd__dfxtp_1 \n[2]$_SDFF_PN0_  (.D(_019_),
    .Q(\n[2] ),
    .CLK(clk));
 sky130_fd_sc_hd__dfxtp_1 \n[3]$_SDFF_PN0_  (.D(_031_),
    .Q(\n[3] ),
    .CLK(clk));
 sky130_fd_sc_hd__dfxtp_1 \n[4]$_SDFF_PN1_  (.D(_030_),
    .Q(\n[4] ),
    .CLK(clk));
 sky130_fd_sc_hd__dfxtp_1 \n[5]$_SDFF_PN1_  (.D(_017_),
    .Q(\n[5] ),
    .CLK(clk));
 sky130_fd_sc_hd__dfxtp_1 \p1_q$_SDFF_PN1_  (.D(_018_),
    .Q(p1_q),
    .CLK(clk));
 sky130_fd_sc_hd__dfxtp_1 \p2_q$_SDFF_PN1_  (.D(_034_),
    .Q(p2_q),
    .CLK(clk));
 sky130_fd_sc_hd__dfxtp_1 \rst_q$_SDFF_PN1_  (.D(_032_),
    .Q(rst_q),
    .CLK(clk));
 sky130_fd_sc_hd__dfxtp_1 \s[0]$_SDFF_PP0_  (.D(_028_),
    .Q(s[0]),
    .CLK(clk));
 sky130_fd_sc_hd__dfxtp_1 \s[1]$_SDFF_PP0_  (.D(_027_),
    .Q(s[1]),
    .CLK(clk));
 sky130_fd_sc_hd__dfxtp_1 \s[2]$_SDFF_PP0_  (.D(_021_),
    .Q(s[2]),
    .CLK(clk));
 sky130_fd_sc_hd__dfxtp_1 \s[3]$_SDFF_PP0_  (.D(_023_),
    .Q(s[3]),
    .CLK(clk));
 sky130_fd_sc_hd__dfxtp_1 \s[4]$_SDFF_PN0_  (.D(_022_),
    .Q(s[4]),
    .CLK(clk));
 sky130_fd_sc_hd__dfxtp_1 \s[5]$_SDFF_PN0_  (.D(_033_),
    .Q(s[5]),
    .CLK(clk));
 sky130_fd_sc_hd__dfxtp_1 \s[6]$_SDFF_PN0_  (.D(_025_),
    .Q(s[6]),
    .CLK(clk));
 sky130_fd_sc_hd__dfxtp_1 \s[7]$_SDFF_PN0_  (.D(_016_),
    .Q(s[7]),
    .CLK(clk));
 sky130_fd_sc_hd__dfxtp_1 \sin$_SDFF_PN0_  (.D(_015_),
    .Q(sin),
    .CLK(clk));
 sky130_fd_sc_hd__dfxtp_1 \slot[0]$_SDFF_PN1_  (.D(_020_),
    .Q(slot[0]),
    .CLK(clk));
 sky130_fd_sc_hd__dfxtp_1 \slot[1]$_SDFF_PN1_  (.D(_029_),
    .Q(slot[1]),
    .CLK(clk));
 sky130_fd_sc_hd__dfxtp_1 \slot[2]$_SDFF_PN1_  (.D(_014_),
    .Q(slot[2]),
    .CLK(clk));
 sky130_fd_sc_hd__clkinv_8 ub_amp (.A(amp_q),
    .Y(amp));
 sky130_fd_sc_hd__clkinv_8 ub_az (.A(az_q),
    .Y(az));
 sky130_fd_sc_hd__clkinv_8 ub_p1 (.A(p1_q),
    .Y(p1));
 sky130_fd_sc_hd__clkinv_8 ub_p2 (.A(p2_q),
    .Y(p2));
 sky130_fd_sc_hd__clkinv_8 ub_rst (.A(rst_q),
    .Y(rst));
 sky130_fd_sc_hd__dfxtp_1 \wld$_SDFF_PN0_  (.D(_013_),
    .Q(wld),
    .CLK(clk));
endmodule

module gcseq (busy,
    ext_ack,
    ext_clk,
    ext_req,
    ext_rst_n,
    ext_we,
    pre_n,
    rd,
    sae,
    tclr,
    tick,
    wbsel,
    wr,
    ext_addr,
    row);
 output busy;
 output ext_ack;
 input ext_clk;
 input ext_req;
 input ext_rst_n;
 input ext_we;
 output pre_n;
 output rd;
 output sae;
 output tclr;
 input tick;
 output wbsel;
 output wr;
 input [3:0] ext_addr;
 output [8:0] row;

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
 wire clknet_1_0__leaf_gclk;
 wire _043_;
 wire _044_;
 wire _045_;
 wire clknet_0_gclk;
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
 wire _074_;
 wire _075_;
 wire _076_;
 wire _077_;
 wire en;
 wire gclk;
 wire \j[0] ;
 wire \j[1] ;
 wire \j[2] ;
 wire \j[3] ;
 wire m;
 wire \rc[0] ;
 wire \rc[1] ;
 wire \rc[2] ;
 wire \rc[3] ;
 wire s1;
 wire s2;
 wire clknet_1_1__leaf_gclk;

 sky130_fd_sc_hd__inv_1 _078_ (.A(\rc[1] ),
    .Y(_004_));
 sky130_fd_sc_hd__nor2_1 _079_ (.A(\j[0] ),
    .B(\j[3] ),
    .Y(_041_));
 sky130_fd_sc_hd__inv_1 _080_ (.A(_041_),
    .Y(busy));
 sky130_fd_sc_hd__inv_4 _082_ (.A(m),
    .Y(_043_));
 sky130_fd_sc_hd__inv_1 _083_ (.A(\rc[0] ),
    .Y(_003_));
 sky130_fd_sc_hd__nand2_1 _084_ (.A(_003_),
    .B(_043_),
    .Y(_044_));
 sky130_fd_sc_hd__o21ai_1 _085_ (.A1(ext_addr[0]),
    .A2(_043_),
    .B1(_044_),
    .Y(_045_));
 sky130_fd_sc_hd__nand2_1 _087_ (.A(m),
    .B(ext_addr[1]),
    .Y(_047_));
 sky130_fd_sc_hd__o21ai_2 _088_ (.A1(m),
    .A2(_004_),
    .B1(_047_),
    .Y(_048_));
 sky130_fd_sc_hd__nand2_1 _089_ (.A(_045_),
    .B(_048_),
    .Y(_049_));
 sky130_fd_sc_hd__inv_1 _090_ (.A(\rc[3] ),
    .Y(_050_));
 sky130_fd_sc_hd__nand2_1 _091_ (.A(_043_),
    .B(_050_),
    .Y(_051_));
 sky130_fd_sc_hd__inv_1 _092_ (.A(ext_addr[3]),
    .Y(_052_));
 sky130_fd_sc_hd__nand2_1 _093_ (.A(_052_),
    .B(m),
    .Y(_053_));
 sky130_fd_sc_hd__nand2_1 _094_ (.A(_051_),
    .B(_053_),
    .Y(_054_));
 sky130_fd_sc_hd__nand2_1 _095_ (.A(_043_),
    .B(\rc[2] ),
    .Y(_055_));
 sky130_fd_sc_hd__nand2_2 _096_ (.A(m),
    .B(ext_addr[2]),
    .Y(_056_));
 sky130_fd_sc_hd__nand2_2 _097_ (.A(_055_),
    .B(_056_),
    .Y(_057_));
 sky130_fd_sc_hd__nand3_2 _098_ (.A(_054_),
    .B(_057_),
    .C(busy),
    .Y(_058_));
 sky130_fd_sc_hd__nor2_1 _099_ (.A(_049_),
    .B(_058_),
    .Y(row[6]));
 sky130_fd_sc_hd__o21a_1 _100_ (.A1(m),
    .A2(_004_),
    .B1(_047_),
    .X(_059_));
 sky130_fd_sc_hd__nand2_1 _101_ (.A(ext_addr[0]),
    .B(m),
    .Y(_060_));
 sky130_fd_sc_hd__o21ai_2 _102_ (.A1(m),
    .A2(_003_),
    .B1(_060_),
    .Y(_061_));
 sky130_fd_sc_hd__nand2_1 _103_ (.A(_059_),
    .B(_061_),
    .Y(_062_));
 sky130_fd_sc_hd__nor2_1 _104_ (.A(_058_),
    .B(_062_),
    .Y(row[5]));
 sky130_fd_sc_hd__nand2_1 _105_ (.A(_059_),
    .B(_045_),
    .Y(_063_));
 sky130_fd_sc_hd__nor2_1 _106_ (.A(_058_),
    .B(_063_),
    .Y(row[4]));
 sky130_fd_sc_hd__nand2_1 _107_ (.A(_048_),
    .B(_061_),
    .Y(_064_));
 sky130_fd_sc_hd__inv_1 _108_ (.A(\rc[2] ),
    .Y(_065_));
 sky130_fd_sc_hd__nand2_1 _109_ (.A(_043_),
    .B(_065_),
    .Y(_066_));
 sky130_fd_sc_hd__inv_1 _110_ (.A(ext_addr[2]),
    .Y(_067_));
 sky130_fd_sc_hd__nand2_1 _111_ (.A(_067_),
    .B(m),
    .Y(_068_));
 sky130_fd_sc_hd__nand2_1 _112_ (.A(_066_),
    .B(_068_),
    .Y(_069_));
 sky130_fd_sc_hd__nand3_2 _113_ (.A(_054_),
    .B(_069_),
    .C(busy),
    .Y(_070_));
 sky130_fd_sc_hd__nor2_1 _114_ (.A(_064_),
    .B(_070_),
    .Y(row[3]));
 sky130_fd_sc_hd__nor2_1 _115_ (.A(_049_),
    .B(_070_),
    .Y(row[2]));
 sky130_fd_sc_hd__nor2_1 _116_ (.A(_062_),
    .B(_070_),
    .Y(row[1]));
 sky130_fd_sc_hd__nor2_1 _117_ (.A(_063_),
    .B(_070_),
    .Y(row[0]));
 sky130_fd_sc_hd__inv_1 _118_ (.A(\j[1] ),
    .Y(_071_));
 sky130_fd_sc_hd__nor2_1 _119_ (.A(\j[0] ),
    .B(_071_),
    .Y(wr));
 sky130_fd_sc_hd__nor2_1 _120_ (.A(s2),
    .B(ext_req),
    .Y(_072_));
 sky130_fd_sc_hd__inv_1 _121_ (.A(\j[0] ),
    .Y(_073_));
 sky130_fd_sc_hd__a21oi_1 _122_ (.A1(_072_),
    .A2(_073_),
    .B1(\j[3] ),
    .Y(_000_));
 sky130_fd_sc_hd__nand2_1 _123_ (.A(m),
    .B(ext_we),
    .Y(wbsel));
 sky130_fd_sc_hd__a21oi_1 _124_ (.A1(m),
    .A2(ext_we),
    .B1(_071_),
    .Y(pre_n));
 sky130_fd_sc_hd__nand2_1 _125_ (.A(wbsel),
    .B(\j[2] ),
    .Y(_074_));
 sky130_fd_sc_hd__nor2_1 _126_ (.A(_073_),
    .B(_074_),
    .Y(rd));
 sky130_fd_sc_hd__inv_1 _127_ (.A(\j[3] ),
    .Y(_075_));
 sky130_fd_sc_hd__nor2_1 _128_ (.A(_075_),
    .B(_074_),
    .Y(sae));
 sky130_fd_sc_hd__nor3_1 _129_ (.A(m),
    .B(\j[3] ),
    .C(_071_),
    .Y(tclr));
 sky130_fd_sc_hd__nor3_1 _130_ (.A(\j[2] ),
    .B(_043_),
    .C(_075_),
    .Y(ext_ack));
 sky130_fd_sc_hd__nor2_1 _131_ (.A(_064_),
    .B(_058_),
    .Y(row[7]));
 sky130_fd_sc_hd__nor2_1 _132_ (.A(tick),
    .B(s1),
    .Y(_012_));
 sky130_fd_sc_hd__nand3_1 _133_ (.A(_041_),
    .B(_072_),
    .C(_012_),
    .Y(en));
 sky130_fd_sc_hd__nand2_1 _134_ (.A(_043_),
    .B(\rc[3] ),
    .Y(_013_));
 sky130_fd_sc_hd__nand2_1 _135_ (.A(m),
    .B(ext_addr[3]),
    .Y(_014_));
 sky130_fd_sc_hd__nand2_1 _136_ (.A(_013_),
    .B(_014_),
    .Y(_015_));
 sky130_fd_sc_hd__nand3_1 _137_ (.A(_069_),
    .B(_015_),
    .C(busy),
    .Y(_016_));
 sky130_fd_sc_hd__nor2_1 _138_ (.A(_016_),
    .B(_063_),
    .Y(row[8]));
 sky130_fd_sc_hd__nand2_1 _139_ (.A(m),
    .B(s2),
    .Y(_017_));
 sky130_fd_sc_hd__nand2_1 _140_ (.A(_017_),
    .B(ext_req),
    .Y(_018_));
 sky130_fd_sc_hd__nand2_1 _141_ (.A(busy),
    .B(m),
    .Y(_019_));
 sky130_fd_sc_hd__o21ai_0 _142_ (.A1(busy),
    .A2(_018_),
    .B1(_019_),
    .Y(_007_));
 sky130_fd_sc_hd__nand2_1 _143_ (.A(\rc[3] ),
    .B(_005_),
    .Y(_020_));
 sky130_fd_sc_hd__nor2_1 _144_ (.A(\rc[2] ),
    .B(_020_),
    .Y(_021_));
 sky130_fd_sc_hd__inv_1 _145_ (.A(_001_),
    .Y(_022_));
 sky130_fd_sc_hd__nand2_1 _146_ (.A(_050_),
    .B(_022_),
    .Y(_023_));
 sky130_fd_sc_hd__nand2_1 _147_ (.A(\rc[3] ),
    .B(_001_),
    .Y(_024_));
 sky130_fd_sc_hd__nand2_1 _148_ (.A(_023_),
    .B(_024_),
    .Y(_025_));
 sky130_fd_sc_hd__nor2_1 _149_ (.A(_021_),
    .B(_025_),
    .Y(_026_));
 sky130_fd_sc_hd__nand2_1 _150_ (.A(_041_),
    .B(s2),
    .Y(_027_));
 sky130_fd_sc_hd__inv_1 _151_ (.A(ext_req),
    .Y(_028_));
 sky130_fd_sc_hd__a21oi_1 _152_ (.A1(m),
    .A2(s2),
    .B1(_028_),
    .Y(_029_));
 sky130_fd_sc_hd__nor2_2 _153_ (.A(_027_),
    .B(_029_),
    .Y(_030_));
 sky130_fd_sc_hd__nand2_1 _154_ (.A(_026_),
    .B(_030_),
    .Y(_031_));
 sky130_fd_sc_hd__nand3_1 _155_ (.A(_018_),
    .B(s2),
    .C(_041_),
    .Y(_032_));
 sky130_fd_sc_hd__nand2_1 _156_ (.A(_032_),
    .B(\rc[3] ),
    .Y(_033_));
 sky130_fd_sc_hd__nand2_1 _157_ (.A(_031_),
    .B(_033_),
    .Y(_008_));
 sky130_fd_sc_hd__nand2_1 _158_ (.A(_030_),
    .B(_006_),
    .Y(_034_));
 sky130_fd_sc_hd__nand2_1 _159_ (.A(_032_),
    .B(\rc[1] ),
    .Y(_035_));
 sky130_fd_sc_hd__nand2_1 _160_ (.A(_034_),
    .B(_035_),
    .Y(_009_));
 sky130_fd_sc_hd__nor2_1 _161_ (.A(\rc[0] ),
    .B(_021_),
    .Y(_036_));
 sky130_fd_sc_hd__nand2_1 _162_ (.A(_030_),
    .B(_036_),
    .Y(_037_));
 sky130_fd_sc_hd__nand2_1 _163_ (.A(_032_),
    .B(\rc[0] ),
    .Y(_038_));
 sky130_fd_sc_hd__nand2_1 _164_ (.A(_037_),
    .B(_038_),
    .Y(_010_));
 sky130_fd_sc_hd__nand2_1 _165_ (.A(_030_),
    .B(_002_),
    .Y(_039_));
 sky130_fd_sc_hd__nand2_1 _166_ (.A(_032_),
    .B(\rc[2] ),
    .Y(_040_));
 sky130_fd_sc_hd__nand2_1 _167_ (.A(_039_),
    .B(_040_),
    .Y(_011_));
 sky130_fd_sc_hd__ha_1 _168_ (.A(\rc[2] ),
    .B(_076_),
    .COUT(_001_),
    .SUM(_002_));
 sky130_fd_sc_hd__ha_1 _169_ (.A(_003_),
    .B(_004_),
    .COUT(_005_),
    .SUM(_006_));
 sky130_fd_sc_hd__ha_1 _170_ (.A(\rc[0] ),
    .B(\rc[1] ),
    .COUT(_076_),
    .SUM(_077_));
 sky130_fd_sc_hd__dlclkp_1 cg (.GATE(en),
    .GCLK(gclk),
    .CLK(ext_clk));
 sky130_fd_sc_hd__clkbuf_2 clkbuf_0_gclk (.A(gclk),
    .X(clknet_0_gclk));
 sky130_fd_sc_hd__clkbuf_2 clkbuf_1_0__f_gclk (.A(clknet_0_gclk),
    .X(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__clkbuf_2 clkbuf_1_1__f_gclk (.A(clknet_0_gclk),
    .X(clknet_1_1__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \j[0]$_DFF_PN0_  (.D(_000_),
    .Q(\j[0] ),
    .RESET_B(ext_rst_n),
    .CLK(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \j[1]$_DFF_PN0_  (.D(\j[0] ),
    .Q(\j[1] ),
    .RESET_B(ext_rst_n),
    .CLK(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \j[2]$_DFF_PN0_  (.D(\j[1] ),
    .Q(\j[2] ),
    .RESET_B(ext_rst_n),
    .CLK(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \j[3]$_DFF_PN0_  (.D(\j[2] ),
    .Q(\j[3] ),
    .RESET_B(ext_rst_n),
    .CLK(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \m$_DFFE_PN0N_  (.D(_007_),
    .Q(m),
    .RESET_B(ext_rst_n),
    .CLK(clknet_1_0__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \rc[0]$_DFFE_PN0P_  (.D(_010_),
    .Q(\rc[0] ),
    .RESET_B(ext_rst_n),
    .CLK(clknet_1_1__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \rc[1]$_DFFE_PN0P_  (.D(_009_),
    .Q(\rc[1] ),
    .RESET_B(ext_rst_n),
    .CLK(clknet_1_1__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \rc[2]$_DFFE_PN0P_  (.D(_011_),
    .Q(\rc[2] ),
    .RESET_B(ext_rst_n),
    .CLK(clknet_1_1__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \rc[3]$_DFFE_PN0P_  (.D(_008_),
    .Q(\rc[3] ),
    .RESET_B(ext_rst_n),
    .CLK(clknet_1_1__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \s1$_DFF_PN0_  (.D(tick),
    .Q(s1),
    .RESET_B(ext_rst_n),
    .CLK(clknet_1_1__leaf_gclk));
 sky130_fd_sc_hd__dfrtp_1 \s2$_DFF_PN0_  (.D(s1),
    .Q(s2),
    .RESET_B(ext_rst_n),
    .CLK(clknet_1_0__leaf_gclk));
endmodule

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
 wire gclk;
 wire gclk_b;
 wire gclk_j;
 wire gclk_s;
 wire grant_ext;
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

 sky130_fd_sc_hd__inv_1 _071_ (.A(\rc[1] ),
    .Y(_008_));
 sky130_fd_sc_hd__inv_1 _072_ (.A(\j[0] ),
    .Y(_035_));
 sky130_fd_sc_hd__inv_1 _073_ (.A(\j[3] ),
    .Y(_036_));
 sky130_fd_sc_hd__nand2_1 _074_ (.A(_035_),
    .B(_036_),
    .Y(busy));
 sky130_fd_sc_hd__inv_2 _075_ (.A(m),
    .Y(_037_));
 sky130_fd_sc_hd__inv_1 _076_ (.A(\rc[0] ),
    .Y(_007_));
 sky130_fd_sc_hd__nand2_1 _077_ (.A(_007_),
    .B(_037_),
    .Y(_038_));
 sky130_fd_sc_hd__o21ai_2 _078_ (.A1(ext_addr[0]),
    .A2(_037_),
    .B1(_038_),
    .Y(_039_));
 sky130_fd_sc_hd__nand2_1 _080_ (.A(m),
    .B(ext_addr[1]),
    .Y(_041_));
 sky130_fd_sc_hd__o21ai_2 _081_ (.A1(m),
    .A2(_008_),
    .B1(_041_),
    .Y(_042_));
 sky130_fd_sc_hd__nand2_1 _082_ (.A(_039_),
    .B(_042_),
    .Y(_043_));
 sky130_fd_sc_hd__inv_1 _083_ (.A(\rc[3] ),
    .Y(_044_));
 sky130_fd_sc_hd__nand2_1 _084_ (.A(_037_),
    .B(_044_),
    .Y(_045_));
 sky130_fd_sc_hd__inv_1 _085_ (.A(ext_addr[3]),
    .Y(_046_));
 sky130_fd_sc_hd__nand2_1 _086_ (.A(_046_),
    .B(m),
    .Y(_047_));
 sky130_fd_sc_hd__nand2_2 _087_ (.A(_045_),
    .B(_047_),
    .Y(_048_));
 sky130_fd_sc_hd__nand2_1 _088_ (.A(_037_),
    .B(\rc[2] ),
    .Y(_049_));
 sky130_fd_sc_hd__nand2_2 _089_ (.A(m),
    .B(ext_addr[2]),
    .Y(_050_));
 sky130_fd_sc_hd__nand2_1 _090_ (.A(_049_),
    .B(_050_),
    .Y(_051_));
 sky130_fd_sc_hd__nand3_2 _091_ (.A(_048_),
    .B(_051_),
    .C(busy),
    .Y(_052_));
 sky130_fd_sc_hd__nor2_1 _092_ (.A(_043_),
    .B(_052_),
    .Y(row[6]));
 sky130_fd_sc_hd__nand2_1 _093_ (.A(_008_),
    .B(_037_),
    .Y(_053_));
 sky130_fd_sc_hd__o21ai_2 _094_ (.A1(ext_addr[1]),
    .A2(_037_),
    .B1(_053_),
    .Y(_054_));
 sky130_fd_sc_hd__nand2_1 _095_ (.A(ext_addr[0]),
    .B(m),
    .Y(_055_));
 sky130_fd_sc_hd__o21ai_2 _096_ (.A1(m),
    .A2(_007_),
    .B1(_055_),
    .Y(_056_));
 sky130_fd_sc_hd__nand2_1 _097_ (.A(_054_),
    .B(_056_),
    .Y(_057_));
 sky130_fd_sc_hd__nor2_1 _098_ (.A(_057_),
    .B(_052_),
    .Y(row[5]));
 sky130_fd_sc_hd__nand2_1 _099_ (.A(_054_),
    .B(_039_),
    .Y(_058_));
 sky130_fd_sc_hd__nor2_1 _100_ (.A(_058_),
    .B(_052_),
    .Y(row[4]));
 sky130_fd_sc_hd__nand2_1 _101_ (.A(_042_),
    .B(_056_),
    .Y(_059_));
 sky130_fd_sc_hd__inv_1 _102_ (.A(\rc[2] ),
    .Y(_060_));
 sky130_fd_sc_hd__nand2_1 _103_ (.A(_037_),
    .B(_060_),
    .Y(_061_));
 sky130_fd_sc_hd__inv_1 _104_ (.A(ext_addr[2]),
    .Y(_062_));
 sky130_fd_sc_hd__nand2_1 _105_ (.A(_062_),
    .B(m),
    .Y(_063_));
 sky130_fd_sc_hd__nand2_1 _106_ (.A(_061_),
    .B(_063_),
    .Y(_064_));
 sky130_fd_sc_hd__nand3_2 _107_ (.A(_048_),
    .B(_064_),
    .C(busy),
    .Y(_065_));
 sky130_fd_sc_hd__nor2_1 _108_ (.A(_059_),
    .B(_065_),
    .Y(row[3]));
 sky130_fd_sc_hd__nor2_1 _109_ (.A(_043_),
    .B(_065_),
    .Y(row[2]));
 sky130_fd_sc_hd__nor2_1 _110_ (.A(_057_),
    .B(_065_),
    .Y(row[1]));
 sky130_fd_sc_hd__nor2_1 _111_ (.A(_058_),
    .B(_065_),
    .Y(row[0]));
 sky130_fd_sc_hd__inv_1 _112_ (.A(\j[1] ),
    .Y(_066_));
 sky130_fd_sc_hd__nor2_1 _113_ (.A(\j[0] ),
    .B(_066_),
    .Y(wr));
 sky130_fd_sc_hd__inv_1 _114_ (.A(ext_req),
    .Y(_067_));
 sky130_fd_sc_hd__a21oi_1 _115_ (.A1(m),
    .A2(s2),
    .B1(_067_),
    .Y(grant_ext));
 sky130_fd_sc_hd__inv_1 _116_ (.A(s2),
    .Y(_068_));
 sky130_fd_sc_hd__a31oi_1 _117_ (.A1(_035_),
    .A2(_068_),
    .A3(_067_),
    .B1(\j[3] ),
    .Y(_000_));
 sky130_fd_sc_hd__nand2_1 _118_ (.A(m),
    .B(ext_we),
    .Y(wbsel));
 sky130_fd_sc_hd__a21oi_1 _119_ (.A1(m),
    .A2(ext_we),
    .B1(_066_),
    .Y(pre_n));
 sky130_fd_sc_hd__nand2_1 _120_ (.A(wbsel),
    .B(\j[2] ),
    .Y(_015_));
 sky130_fd_sc_hd__nor2_1 _121_ (.A(_035_),
    .B(_015_),
    .Y(rd));
 sky130_fd_sc_hd__nor2_1 _122_ (.A(_036_),
    .B(_015_),
    .Y(sae));
 sky130_fd_sc_hd__nor3_1 _123_ (.A(m),
    .B(\j[3] ),
    .C(_066_),
    .Y(tclr));
 sky130_fd_sc_hd__nor3_1 _124_ (.A(\j[2] ),
    .B(_037_),
    .C(_036_),
    .Y(ext_ack));
 sky130_fd_sc_hd__nor2_1 _125_ (.A(_059_),
    .B(_052_),
    .Y(row[7]));
 sky130_fd_sc_hd__nand2_1 _126_ (.A(_068_),
    .B(_067_),
    .Y(_016_));
 sky130_fd_sc_hd__nor2_1 _127_ (.A(busy),
    .B(_016_),
    .Y(_002_));
 sky130_fd_sc_hd__or2_2 _128_ (.A(tick),
    .B(s1),
    .X(_017_));
 sky130_fd_sc_hd__nor3_1 _129_ (.A(busy),
    .B(_016_),
    .C(_017_),
    .Y(_001_));
 sky130_fd_sc_hd__nor2_1 _130_ (.A(s2),
    .B(_017_),
    .Y(_003_));
 sky130_fd_sc_hd__nand3_1 _131_ (.A(_016_),
    .B(_035_),
    .C(_036_),
    .Y(_004_));
 sky130_fd_sc_hd__nand2_1 _132_ (.A(_037_),
    .B(\rc[3] ),
    .Y(_018_));
 sky130_fd_sc_hd__nand2_1 _133_ (.A(m),
    .B(ext_addr[3]),
    .Y(_019_));
 sky130_fd_sc_hd__nand2_1 _134_ (.A(_018_),
    .B(_019_),
    .Y(_020_));
 sky130_fd_sc_hd__nand3_1 _135_ (.A(_064_),
    .B(_020_),
    .C(busy),
    .Y(_021_));
 sky130_fd_sc_hd__nor2_1 _136_ (.A(_058_),
    .B(_021_),
    .Y(row[8]));
 sky130_fd_sc_hd__a21oi_4 _137_ (.A1(_037_),
    .A2(ext_req),
    .B1(_068_),
    .Y(_022_));
 sky130_fd_sc_hd__nand3_1 _138_ (.A(_060_),
    .B(\rc[3] ),
    .C(_009_),
    .Y(_023_));
 sky130_fd_sc_hd__nand3_1 _139_ (.A(_022_),
    .B(_007_),
    .C(_023_),
    .Y(_024_));
 sky130_fd_sc_hd__inv_2 _140_ (.A(_022_),
    .Y(_025_));
 sky130_fd_sc_hd__nand2_1 _141_ (.A(_025_),
    .B(\rc[0] ),
    .Y(_026_));
 sky130_fd_sc_hd__nand2_1 _142_ (.A(_024_),
    .B(_026_),
    .Y(_011_));
 sky130_fd_sc_hd__nand2_1 _143_ (.A(_022_),
    .B(_006_),
    .Y(_027_));
 sky130_fd_sc_hd__o21ai_0 _144_ (.A1(_060_),
    .A2(_022_),
    .B1(_027_),
    .Y(_012_));
 sky130_fd_sc_hd__nand2_1 _145_ (.A(_022_),
    .B(_010_),
    .Y(_028_));
 sky130_fd_sc_hd__o21ai_0 _146_ (.A1(_008_),
    .A2(_022_),
    .B1(_028_),
    .Y(_013_));
 sky130_fd_sc_hd__nand2_1 _147_ (.A(_044_),
    .B(_005_),
    .Y(_029_));
 sky130_fd_sc_hd__inv_1 _148_ (.A(_005_),
    .Y(_030_));
 sky130_fd_sc_hd__nand2_1 _149_ (.A(_030_),
    .B(\rc[3] ),
    .Y(_031_));
 sky130_fd_sc_hd__nand2_1 _150_ (.A(_029_),
    .B(_031_),
    .Y(_032_));
 sky130_fd_sc_hd__nand3_1 _151_ (.A(_022_),
    .B(_023_),
    .C(_032_),
    .Y(_033_));
 sky130_fd_sc_hd__nand2_1 _152_ (.A(_025_),
    .B(\rc[3] ),
    .Y(_034_));
 sky130_fd_sc_hd__nand2_1 _153_ (.A(_033_),
    .B(_034_),
    .Y(_014_));
 sky130_fd_sc_hd__ha_1 _154_ (.A(\rc[2] ),
    .B(_069_),
    .COUT(_005_),
    .SUM(_006_));
 sky130_fd_sc_hd__ha_1 _155_ (.A(_007_),
    .B(_008_),
    .COUT(_009_),
    .SUM(_010_));
 sky130_fd_sc_hd__ha_1 _156_ (.A(\rc[0] ),
    .B(\rc[1] ),
    .COUT(_069_),
    .SUM(_070_));
 sky130_fd_sc_hd__or2_1 cga (.A(ext_clk),
    .B(_001_),
    .X(gclk));
 sky130_fd_sc_hd__or2_1 cgb (.A(gclk),
    .B(_004_),
    .X(gclk_b));
 sky130_fd_sc_hd__or2_1 cgj (.A(gclk),
    .B(_002_),
    .X(gclk_j));
 sky130_fd_sc_hd__or2_1 cgs (.A(gclk),
    .B(_003_),
    .X(gclk_s));
 sky130_fd_sc_hd__dfrtp_1 \j[0]$_DFF_PN0_  (.D(_000_),
    .Q(\j[0] ),
    .RESET_B(ext_rst_n),
    .CLK(gclk_j));
 sky130_fd_sc_hd__dfrtp_1 \j[1]$_DFF_PN0_  (.D(\j[0] ),
    .Q(\j[1] ),
    .RESET_B(ext_rst_n),
    .CLK(gclk_j));
 sky130_fd_sc_hd__dfrtp_1 \j[2]$_DFF_PN0_  (.D(\j[1] ),
    .Q(\j[2] ),
    .RESET_B(ext_rst_n),
    .CLK(gclk_j));
 sky130_fd_sc_hd__dfrtp_1 \j[3]$_DFF_PN0_  (.D(\j[2] ),
    .Q(\j[3] ),
    .RESET_B(ext_rst_n),
    .CLK(gclk_j));
 sky130_fd_sc_hd__dfrtp_1 \m$_DFF_PN0_  (.D(grant_ext),
    .Q(m),
    .RESET_B(ext_rst_n),
    .CLK(gclk_b));
 sky130_fd_sc_hd__dfrtp_1 \rc[0]$_DFFE_PN0P_  (.D(_011_),
    .Q(\rc[0] ),
    .RESET_B(ext_rst_n),
    .CLK(gclk_b));
 sky130_fd_sc_hd__dfrtp_1 \rc[1]$_DFFE_PN0P_  (.D(_013_),
    .Q(\rc[1] ),
    .RESET_B(ext_rst_n),
    .CLK(gclk_b));
 sky130_fd_sc_hd__dfrtp_1 \rc[2]$_DFFE_PN0P_  (.D(_012_),
    .Q(\rc[2] ),
    .RESET_B(ext_rst_n),
    .CLK(gclk_b));
 sky130_fd_sc_hd__dfrtp_1 \rc[3]$_DFFE_PN0P_  (.D(_014_),
    .Q(\rc[3] ),
    .RESET_B(ext_rst_n),
    .CLK(gclk_b));
 sky130_fd_sc_hd__dfrtp_1 \s1$_DFF_PN0_  (.D(tick),
    .Q(s1),
    .RESET_B(ext_rst_n),
    .CLK(gclk_s));
 sky130_fd_sc_hd__dfrtp_1 \s2$_DFF_PN0_  (.D(s1),
    .Q(s2),
    .RESET_B(ext_rst_n),
    .CLK(gclk_s));
endmodule

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_sum lab=sum}
C {lab_pin.sym} -400 0 0 0 {name=l_p_sum sig_type=std_logic lab=sum}
C {opin.sym} -400 20 0 0 {name=p_out lab=out}
C {lab_pin.sym} -400 20 0 0 {name=l_p_out sig_type=std_logic lab=out}
C {ipin.sym} -400 40 0 0 {name=p_vcm lab=vcm}
C {lab_pin.sym} -400 40 0 0 {name=l_p_vcm sig_type=std_logic lab=vcm}
C {ipin.sym} -400 60 0 0 {name=p_vref lab=vref}
C {lab_pin.sym} -400 60 0 0 {name=l_p_vref sig_type=std_logic lab=vref}
C {ipin.sym} -400 80 0 0 {name=p_rst lab=rst}
C {lab_pin.sym} -400 80 0 0 {name=l_p_rst sig_type=std_logic lab=rst}
C {ipin.sym} -400 100 0 0 {name=p_az lab=az}
C {lab_pin.sym} -400 100 0 0 {name=l_p_az sig_type=std_logic lab=az}
C {ipin.sym} -400 120 0 0 {name=p_amp lab=amp}
C {lab_pin.sym} -400 120 0 0 {name=l_p_amp sig_type=std_logic lab=amp}
C {iopin.sym} -400 140 0 0 {name=p_vdd lab=vdd}
C {lab_pin.sym} -400 140 0 0 {name=l_p_vdd sig_type=std_logic lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p_vss lab=vss}
C {lab_pin.sym} -400 160 0 0 {name=l_p_vss sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MRA W=4.0 L=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_MRA_D sig_type=std_logic lab=nbias}
C {lab_pin.sym} -20 0 0 0 {name=l_MRA_G sig_type=std_logic lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l_MRA_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_MRA_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MRB W=32.0 L=2.0 nf=7 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_MRB_D sig_type=std_logic lab=pbias}
C {lab_pin.sym} 180 0 0 0 {name=l_MRB_G sig_type=std_logic lab=nbias}
C {lab_pin.sym} 220 30 0 0 {name=l_MRB_S sig_type=std_logic lab=rs}
C {lab_pin.sym} 220 0 0 0 {name=l_MRB_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 0 0 0 {name=RB L=5.33 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l_RB_P sig_type=std_logic lab=rs}
C {lab_pin.sym} 400 30 0 0 {name=l_RB_M sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l_RB_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MRC W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l_MRC_D sig_type=std_logic lab=pbias}
C {lab_pin.sym} 580 0 0 0 {name=l_MRC_G sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 -30 0 0 {name=l_MRC_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l_MRC_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MRD W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l_MRD_D sig_type=std_logic lab=nbias}
C {lab_pin.sym} 780 0 0 0 {name=l_MRD_G sig_type=std_logic lab=pbias}
C {lab_pin.sym} 820 -30 0 0 {name=l_MRD_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l_MRD_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MS1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l_MS1_D sig_type=std_logic lab=pbias}
C {lab_pin.sym} 980 0 0 0 {name=l_MS1_G sig_type=std_logic lab=st}
C {lab_pin.sym} 1020 30 0 0 {name=l_MS1_S sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1020 0 0 0 {name=l_MS1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MS2 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l_MS2_D sig_type=std_logic lab=st}
C {lab_pin.sym} 1180 0 0 0 {name=l_MS2_G sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 30 0 0 {name=l_MS2_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l_MS2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MS3 W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l_MS3_D sig_type=std_logic lab=st}
C {lab_pin.sym} 1380 0 0 0 {name=l_MS3_G sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -30 0 0 {name=l_MS3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l_MS3_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M1 W=4.0 L=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l_M1_D sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 200 0 0 {name=l_M1_G sig_type=std_logic lab=sum}
C {lab_pin.sym} 20 230 0 0 {name=l_M1_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 200 0 0 {name=l_M1_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=M2 W=4.0 L=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l_M2_D sig_type=std_logic lab=x}
C {lab_pin.sym} 180 200 0 0 {name=l_M2_G sig_type=std_logic lab=vcm}
C {lab_pin.sym} 220 230 0 0 {name=l_M2_S sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 200 0 0 {name=l_M2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 200 0 0 {name=M3 W=31.44 L=2.0 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l_M3_D sig_type=std_logic lab=d1}
C {lab_pin.sym} 380 200 0 0 {name=l_M3_G sig_type=std_logic lab=d1}
C {lab_pin.sym} 420 170 0 0 {name=l_M3_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 200 0 0 {name=l_M3_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=M4 W=31.44 L=2.0 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l_M4_D sig_type=std_logic lab=x}
C {lab_pin.sym} 580 200 0 0 {name=l_M4_G sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 170 0 0 {name=l_M4_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 200 0 0 {name=l_M4_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=M5 W=32.0 L=2.0 nf=7 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l_M5_D sig_type=std_logic lab=tail}
C {lab_pin.sym} 780 200 0 0 {name=l_M5_G sig_type=std_logic lab=nbias}
C {lab_pin.sym} 820 230 0 0 {name=l_M5_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l_M5_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=M6 W=52.2 L=0.7 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l_M6_D sig_type=std_logic lab=vo}
C {lab_pin.sym} 980 200 0 0 {name=l_M6_G sig_type=std_logic lab=x}
C {lab_pin.sym} 1020 170 0 0 {name=l_M6_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 200 0 0 {name=l_M6_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=M7 W=76.0 L=2.0 nf=15 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l_M7_D sig_type=std_logic lab=vo}
C {lab_pin.sym} 1180 200 0 0 {name=l_M7_G sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1220 230 0 0 {name=l_M7_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l_M7_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=CC W=19.82 L=19.82 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l_CC_c0 sig_type=std_logic lab=z}
C {lab_pin.sym} 1400 230 0 0 {name=l_CC_c1 sig_type=std_logic lab=vo}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 400 0 0 {name=RZ L=5.63 mult=1 model=res_xhigh_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l_RZ_P sig_type=std_logic lab=x}
C {lab_pin.sym} 0 430 0 0 {name=l_RZ_M sig_type=std_logic lab=z}
C {lab_pin.sym} -20 400 0 0 {name=l_RZ_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=S1A W=6.5 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 430 0 0 {name=l_S1A_D sig_type=std_logic lab=mid}
C {lab_pin.sym} 180 400 0 0 {name=l_S1A_G sig_type=std_logic lab=rstb}
C {lab_pin.sym} 220 370 0 0 {name=l_S1A_S sig_type=std_logic lab=vo}
C {lab_pin.sym} 220 400 0 0 {name=l_S1A_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=S1B W=6.5 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l_S1B_D sig_type=std_logic lab=sum}
C {lab_pin.sym} 380 400 0 0 {name=l_S1B_G sig_type=std_logic lab=rstb}
C {lab_pin.sym} 420 370 0 0 {name=l_S1B_S sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 400 0 0 {name=l_S1B_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=S1C W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l_S1C_D sig_type=std_logic lab=mid}
C {lab_pin.sym} 580 400 0 0 {name=l_S1C_G sig_type=std_logic lab=rst}
C {lab_pin.sym} 620 370 0 0 {name=l_S1C_S sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 400 0 0 {name=l_S1C_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=S1D W=3.25 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l_S1D_D sig_type=std_logic lab=sum}
C {lab_pin.sym} 780 400 0 0 {name=l_S1D_G sig_type=std_logic lab=rst}
C {lab_pin.sym} 820 370 0 0 {name=l_S1D_S sig_type=std_logic lab=sum}
C {lab_pin.sym} 820 400 0 0 {name=l_S1D_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 400 0 0 {name=S2 W=1.0 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l_S2_D sig_type=std_logic lab=out}
C {lab_pin.sym} 980 400 0 0 {name=l_S2_G sig_type=std_logic lab=az}
C {lab_pin.sym} 1020 430 0 0 {name=l_S2_S sig_type=std_logic lab=vref}
C {lab_pin.sym} 1020 400 0 0 {name=l_S2_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 400 0 0 {name=S3N W=1.0 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l_S3N_D sig_type=std_logic lab=vo}
C {lab_pin.sym} 1180 400 0 0 {name=l_S3N_G sig_type=std_logic lab=amp}
C {lab_pin.sym} 1220 430 0 0 {name=l_S3N_S sig_type=std_logic lab=out}
C {lab_pin.sym} 1220 400 0 0 {name=l_S3N_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 400 0 0 {name=S3P W=3.25 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 430 0 0 {name=l_S3P_D sig_type=std_logic lab=vo}
C {lab_pin.sym} 1380 400 0 0 {name=l_S3P_G sig_type=std_logic lab=ampb}
C {lab_pin.sym} 1420 370 0 0 {name=l_S3P_S sig_type=std_logic lab=out}
C {lab_pin.sym} 1420 400 0 0 {name=l_S3P_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CF W=27.62 L=27.62 MF=3 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l_CF_c0 sig_type=std_logic lab=sum}
C {lab_pin.sym} 0 630 0 0 {name=l_CF_c1 sig_type=std_logic lab=out}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=I1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l_I1N_D sig_type=std_logic lab=rstb}
C {lab_pin.sym} 180 600 0 0 {name=l_I1N_G sig_type=std_logic lab=rst}
C {lab_pin.sym} 220 630 0 0 {name=l_I1N_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l_I1N_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=I1P W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l_I1P_D sig_type=std_logic lab=rstb}
C {lab_pin.sym} 380 600 0 0 {name=l_I1P_G sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 570 0 0 {name=l_I1P_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l_I1P_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=I2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l_I2N_D sig_type=std_logic lab=ampb}
C {lab_pin.sym} 580 600 0 0 {name=l_I2N_G sig_type=std_logic lab=amp}
C {lab_pin.sym} 620 630 0 0 {name=l_I2N_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l_I2N_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=I2P W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l_I2P_D sig_type=std_logic lab=ampb}
C {lab_pin.sym} 780 600 0 0 {name=l_I2P_G sig_type=std_logic lab=amp}
C {lab_pin.sym} 820 570 0 0 {name=l_I2P_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l_I2P_B sig_type=std_logic lab=vdd}

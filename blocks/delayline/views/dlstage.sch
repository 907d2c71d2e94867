v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p_vin lab=vin}
C {lab_pin.sym} -400 0 0 0 {name=l_p_vin sig_type=std_logic lab=vin}
C {ipin.sym} -400 20 0 0 {name=p_s lab=s}
C {lab_pin.sym} -400 20 0 0 {name=l_p_s sig_type=std_logic lab=s}
C {opin.sym} -400 40 0 0 {name=p_tap lab=tap}
C {lab_pin.sym} -400 40 0 0 {name=l_p_tap sig_type=std_logic lab=tap}
C {ipin.sym} -400 60 0 0 {name=p_nb lab=nb}
C {lab_pin.sym} -400 60 0 0 {name=l_p_nb sig_type=std_logic lab=nb}
C {iopin.sym} -400 80 0 0 {name=p_vdd lab=vdd}
C {lab_pin.sym} -400 80 0 0 {name=l_p_vdd sig_type=std_logic lab=vdd}
C {iopin.sym} -400 100 0 0 {name=p_vss lab=vss}
C {lab_pin.sym} -400 100 0 0 {name=l_p_vss sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MS W=0.42 L=0.15 nf=1 mult=1 spiceprefix=X model=nfet_01v8_lvt}
C {lab_pin.sym} 20 -30 0 0 {name=l_MS_D sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=l_MS_G sig_type=std_logic lab=s}
C {lab_pin.sym} 20 30 0 0 {name=l_MS_S sig_type=std_logic lab=h}
C {lab_pin.sym} 20 0 0 0 {name=l_MS_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CH W=2.02 L=4.69 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l_CH_c0 sig_type=std_logic lab=h}
C {lab_pin.sym} 200 30 0 0 {name=l_CH_c1 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 0 0 0 {name=MF W=2.52 L=0.9 nf=1 mult=1 spiceprefix=X model=nfet_03v3_nvt}
C {lab_pin.sym} 420 -30 0 0 {name=l_MF_D sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l_MF_G sig_type=std_logic lab=h}
C {lab_pin.sym} 420 30 0 0 {name=l_MF_S sig_type=std_logic lab=tap}
C {lab_pin.sym} 420 0 0 0 {name=l_MF_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MB W=2.52 L=1.5 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 620 -30 0 0 {name=l_MB_D sig_type=std_logic lab=tap}
C {lab_pin.sym} 580 0 0 0 {name=l_MB_G sig_type=std_logic lab=nb}
C {lab_pin.sym} 620 30 0 0 {name=l_MB_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l_MB_B sig_type=std_logic lab=vss}

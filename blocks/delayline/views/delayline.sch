v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p_vin lab=vin}
C {lab_pin.sym} -400 0 0 0 {name=l_p_vin sig_type=std_logic lab=vin}
C {ipin.sym} -400 20 0 0 {name=p_sin lab=sin}
C {lab_pin.sym} -400 20 0 0 {name=l_p_sin sig_type=std_logic lab=sin}
C {ipin.sym} -400 40 0 0 {name=p_s0 lab=s0}
C {lab_pin.sym} -400 40 0 0 {name=l_p_s0 sig_type=std_logic lab=s0}
C {ipin.sym} -400 60 0 0 {name=p_s1 lab=s1}
C {lab_pin.sym} -400 60 0 0 {name=l_p_s1 sig_type=std_logic lab=s1}
C {ipin.sym} -400 80 0 0 {name=p_s2 lab=s2}
C {lab_pin.sym} -400 80 0 0 {name=l_p_s2 sig_type=std_logic lab=s2}
C {ipin.sym} -400 100 0 0 {name=p_s3 lab=s3}
C {lab_pin.sym} -400 100 0 0 {name=l_p_s3 sig_type=std_logic lab=s3}
C {ipin.sym} -400 120 0 0 {name=p_s4 lab=s4}
C {lab_pin.sym} -400 120 0 0 {name=l_p_s4 sig_type=std_logic lab=s4}
C {ipin.sym} -400 140 0 0 {name=p_s5 lab=s5}
C {lab_pin.sym} -400 140 0 0 {name=l_p_s5 sig_type=std_logic lab=s5}
C {ipin.sym} -400 160 0 0 {name=p_s6 lab=s6}
C {lab_pin.sym} -400 160 0 0 {name=l_p_s6 sig_type=std_logic lab=s6}
C {ipin.sym} -400 180 0 0 {name=p_s7 lab=s7}
C {lab_pin.sym} -400 180 0 0 {name=l_p_s7 sig_type=std_logic lab=s7}
C {opin.sym} -400 200 0 0 {name=p_tap0 lab=tap0}
C {lab_pin.sym} -400 200 0 0 {name=l_p_tap0 sig_type=std_logic lab=tap0}
C {opin.sym} -400 220 0 0 {name=p_tap1 lab=tap1}
C {lab_pin.sym} -400 220 0 0 {name=l_p_tap1 sig_type=std_logic lab=tap1}
C {opin.sym} -400 240 0 0 {name=p_tap2 lab=tap2}
C {lab_pin.sym} -400 240 0 0 {name=l_p_tap2 sig_type=std_logic lab=tap2}
C {opin.sym} -400 260 0 0 {name=p_tap3 lab=tap3}
C {lab_pin.sym} -400 260 0 0 {name=l_p_tap3 sig_type=std_logic lab=tap3}
C {opin.sym} -400 280 0 0 {name=p_tap4 lab=tap4}
C {lab_pin.sym} -400 280 0 0 {name=l_p_tap4 sig_type=std_logic lab=tap4}
C {opin.sym} -400 300 0 0 {name=p_tap5 lab=tap5}
C {lab_pin.sym} -400 300 0 0 {name=l_p_tap5 sig_type=std_logic lab=tap5}
C {opin.sym} -400 320 0 0 {name=p_tap6 lab=tap6}
C {lab_pin.sym} -400 320 0 0 {name=l_p_tap6 sig_type=std_logic lab=tap6}
C {opin.sym} -400 340 0 0 {name=p_tap7 lab=tap7}
C {lab_pin.sym} -400 340 0 0 {name=l_p_tap7 sig_type=std_logic lab=tap7}
C {ipin.sym} -400 360 0 0 {name=p_ibias lab=ibias}
C {lab_pin.sym} -400 360 0 0 {name=l_p_ibias sig_type=std_logic lab=ibias}
C {iopin.sym} -400 380 0 0 {name=p_vdd lab=vdd}
C {lab_pin.sym} -400 380 0 0 {name=l_p_vdd sig_type=std_logic lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p_vss lab=vss}
C {lab_pin.sym} -400 400 0 0 {name=l_p_vss sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MD W=2.52 L=1.5 nf=1 mult=1 spiceprefix=X model=nfet_01v8}
C {lab_pin.sym} 20 -30 0 0 {name=l_MD_D sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l_MD_G sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l_MD_S sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_MD_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MI W=1.68 L=0.15 nf=1 mult=1 spiceprefix=X model=nfet_01v8_lvt}
C {lab_pin.sym} 220 -30 0 0 {name=l_MI_D sig_type=std_logic lab=vin}
C {lab_pin.sym} 180 0 0 0 {name=l_MI_G sig_type=std_logic lab=sin}
C {lab_pin.sym} 220 30 0 0 {name=l_MI_S sig_type=std_logic lab=vbus}
C {lab_pin.sym} 220 0 0 0 {name=l_MI_B sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP W=0.42 L=0.15 nf=1 mult=1 spiceprefix=X model=pfet_01v8}
C {lab_pin.sym} 420 30 0 0 {name=l_MP_D sig_type=std_logic lab=vbus}
C {lab_pin.sym} 380 0 0 0 {name=l_MP_G sig_type=std_logic lab=sin}
C {lab_pin.sym} 420 -30 0 0 {name=l_MP_S sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l_MP_B sig_type=std_logic lab=vdd}
C {dlstage.sym} 600 0 0 0 {name=xs0 }
C {lab_pin.sym} 520 0 0 0 {name=l_xs0_vin sig_type=std_logic lab=vbus}
C {lab_pin.sym} 520 20 0 0 {name=l_xs0_s sig_type=std_logic lab=s0}
C {lab_pin.sym} 520 40 0 0 {name=l_xs0_tap sig_type=std_logic lab=tap0}
C {lab_pin.sym} 520 60 0 0 {name=l_xs0_nb sig_type=std_logic lab=ibias}
C {lab_pin.sym} 520 80 0 0 {name=l_xs0_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 100 0 0 {name=l_xs0_vss sig_type=std_logic lab=vss}
C {dlstage.sym} 800 0 0 0 {name=xs1 }
C {lab_pin.sym} 720 0 0 0 {name=l_xs1_vin sig_type=std_logic lab=vbus}
C {lab_pin.sym} 720 20 0 0 {name=l_xs1_s sig_type=std_logic lab=s1}
C {lab_pin.sym} 720 40 0 0 {name=l_xs1_tap sig_type=std_logic lab=tap1}
C {lab_pin.sym} 720 60 0 0 {name=l_xs1_nb sig_type=std_logic lab=ibias}
C {lab_pin.sym} 720 80 0 0 {name=l_xs1_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 100 0 0 {name=l_xs1_vss sig_type=std_logic lab=vss}
C {dlstage.sym} 1000 0 0 0 {name=xs2 }
C {lab_pin.sym} 920 0 0 0 {name=l_xs2_vin sig_type=std_logic lab=vbus}
C {lab_pin.sym} 920 20 0 0 {name=l_xs2_s sig_type=std_logic lab=s2}
C {lab_pin.sym} 920 40 0 0 {name=l_xs2_tap sig_type=std_logic lab=tap2}
C {lab_pin.sym} 920 60 0 0 {name=l_xs2_nb sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 80 0 0 {name=l_xs2_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 100 0 0 {name=l_xs2_vss sig_type=std_logic lab=vss}
C {dlstage.sym} 1200 0 0 0 {name=xs3 }
C {lab_pin.sym} 1120 0 0 0 {name=l_xs3_vin sig_type=std_logic lab=vbus}
C {lab_pin.sym} 1120 20 0 0 {name=l_xs3_s sig_type=std_logic lab=s3}
C {lab_pin.sym} 1120 40 0 0 {name=l_xs3_tap sig_type=std_logic lab=tap3}
C {lab_pin.sym} 1120 60 0 0 {name=l_xs3_nb sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1120 80 0 0 {name=l_xs3_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 100 0 0 {name=l_xs3_vss sig_type=std_logic lab=vss}
C {dlstage.sym} 1400 0 0 0 {name=xs4 }
C {lab_pin.sym} 1320 0 0 0 {name=l_xs4_vin sig_type=std_logic lab=vbus}
C {lab_pin.sym} 1320 20 0 0 {name=l_xs4_s sig_type=std_logic lab=s4}
C {lab_pin.sym} 1320 40 0 0 {name=l_xs4_tap sig_type=std_logic lab=tap4}
C {lab_pin.sym} 1320 60 0 0 {name=l_xs4_nb sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1320 80 0 0 {name=l_xs4_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 100 0 0 {name=l_xs4_vss sig_type=std_logic lab=vss}
C {dlstage.sym} 0 200 0 0 {name=xs5 }
C {lab_pin.sym} -80 200 0 0 {name=l_xs5_vin sig_type=std_logic lab=vbus}
C {lab_pin.sym} -80 220 0 0 {name=l_xs5_s sig_type=std_logic lab=s5}
C {lab_pin.sym} -80 240 0 0 {name=l_xs5_tap sig_type=std_logic lab=tap5}
C {lab_pin.sym} -80 260 0 0 {name=l_xs5_nb sig_type=std_logic lab=ibias}
C {lab_pin.sym} -80 280 0 0 {name=l_xs5_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 300 0 0 {name=l_xs5_vss sig_type=std_logic lab=vss}
C {dlstage.sym} 200 200 0 0 {name=xs6 }
C {lab_pin.sym} 120 200 0 0 {name=l_xs6_vin sig_type=std_logic lab=vbus}
C {lab_pin.sym} 120 220 0 0 {name=l_xs6_s sig_type=std_logic lab=s6}
C {lab_pin.sym} 120 240 0 0 {name=l_xs6_tap sig_type=std_logic lab=tap6}
C {lab_pin.sym} 120 260 0 0 {name=l_xs6_nb sig_type=std_logic lab=ibias}
C {lab_pin.sym} 120 280 0 0 {name=l_xs6_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 300 0 0 {name=l_xs6_vss sig_type=std_logic lab=vss}
C {dlstage.sym} 400 200 0 0 {name=xs7 }
C {lab_pin.sym} 320 200 0 0 {name=l_xs7_vin sig_type=std_logic lab=vbus}
C {lab_pin.sym} 320 220 0 0 {name=l_xs7_s sig_type=std_logic lab=s7}
C {lab_pin.sym} 320 240 0 0 {name=l_xs7_tap sig_type=std_logic lab=tap7}
C {lab_pin.sym} 320 260 0 0 {name=l_xs7_nb sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 280 0 0 {name=l_xs7_vdd sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 300 0 0 {name=l_xs7_vss sig_type=std_logic lab=vss}

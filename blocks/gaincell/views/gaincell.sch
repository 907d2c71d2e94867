v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p_wwl lab=wwl}
C {lab_pin.sym} -400 0 0 0 {name=l_p_wwl sig_type=std_logic lab=wwl}
C {iopin.sym} -400 20 0 0 {name=p_wbl lab=wbl}
C {lab_pin.sym} -400 20 0 0 {name=l_p_wbl sig_type=std_logic lab=wbl}
C {ipin.sym} -400 40 0 0 {name=p_rwl lab=rwl}
C {lab_pin.sym} -400 40 0 0 {name=l_p_rwl sig_type=std_logic lab=rwl}
C {iopin.sym} -400 60 0 0 {name=p_rbl lab=rbl}
C {lab_pin.sym} -400 60 0 0 {name=l_p_rbl sig_type=std_logic lab=rbl}
C {iopin.sym} -400 80 0 0 {name=p_vdd lab=vdd}
C {lab_pin.sym} -400 80 0 0 {name=l_p_vdd sig_type=std_logic lab=vdd}
C {iopin.sym} -400 100 0 0 {name=p_vss lab=vss}
C {lab_pin.sym} -400 100 0 0 {name=l_p_vss sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MW W=0.42 L=0.22 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_MW_D sig_type=std_logic lab=wbl}
C {lab_pin.sym} -20 0 0 0 {name=l_MW_G sig_type=std_logic lab=wwl}
C {lab_pin.sym} 20 -30 0 0 {name=l_MW_S sig_type=std_logic lab=sn}
C {lab_pin.sym} 20 0 0 0 {name=l_MW_B sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MR W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l_MR_D sig_type=std_logic lab=rbl}
C {lab_pin.sym} 180 0 0 0 {name=l_MR_G sig_type=std_logic lab=sn}
C {lab_pin.sym} 220 30 0 0 {name=l_MR_S sig_type=std_logic lab=rwl}
C {lab_pin.sym} 220 0 0 0 {name=l_MR_B sig_type=std_logic lab=vss}

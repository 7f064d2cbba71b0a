v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* crosh_th_tb.sch   Sources and loads around the crosh_th symbol
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {crosh_th at 1 MS/s: +0.1 V differential input at 0.9 V common mode, clock high = track} -640 -460 0 0 0.3 0.3 {}
N -500 -350 -500 -330 {lab=vdd}
N -500 -270 -500 -250 {lab=0}
N -400 -350 -400 -330 {lab=vss}
N -400 -270 -400 -250 {lab=0}
N -300 -350 -300 -330 {lab=pd}
N -300 -270 -300 -250 {lab=0}
N -200 -350 -200 -330 {lab=sleep}
N -200 -270 -200 -250 {lab=0}
N -100 -350 -100 -330 {lab=vdd}
N -100 -270 -100 -250 {lab=ibias}
N -620 250 -620 270 {lab=clk_src}
N -620 330 -620 350 {lab=0}
N -400 250 -400 270 {lab=clk_src}
N -400 330 -400 350 {lab=clk}
N -300 250 -300 270 {lab=src_p}
N -300 330 -300 350 {lab=0}
N -200 250 -200 270 {lab=src_p}
N -200 330 -200 350 {lab=vinp}
N -100 250 -100 270 {lab=src_n}
N -100 330 -100 350 {lab=0}
N 0 250 0 270 {lab=src_n}
N 0 330 0 350 {lab=vinn}
N 100 250 100 270 {lab=voutp}
N 100 330 100 350 {lab=0}
N 200 250 200 270 {lab=voutn}
N 200 330 200 350 {lab=0}
N -160 -50 -120 -50 {lab=vinp}
N -160 -30 -120 -30 {lab=vinn}
N -160 -10 -120 -10 {lab=clk}
N -160 10 -120 10 {lab=pd}
N -160 30 -120 30 {lab=sleep}
N -160 50 -120 50 {lab=ibias}
N 120 -10 160 -10 {lab=voutp}
N 120 10 160 10 {lab=voutn}
N 0 -140 0 -100 {lab=vdd}
N 0 100 0 140 {lab=vss}
C {devices/vsource.sym} -500 -300 0 0 {name=Vdd value=1.8 savecurrent=false}
C {devices/lab_pin.sym} -500 -350 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -500 -250 0 0 {name=l2 lab=0}
C {devices/vsource.sym} -400 -300 0 0 {name=Vss value=0 savecurrent=false}
C {devices/lab_pin.sym} -400 -350 0 0 {name=p3 sig_type=std_logic lab=vss}
C {devices/gnd.sym} -400 -250 0 0 {name=l4 lab=0}
C {devices/vsource.sym} -300 -300 0 0 {name=Vpd value=0 savecurrent=false}
C {devices/lab_pin.sym} -300 -350 0 0 {name=p5 sig_type=std_logic lab=pd}
C {devices/gnd.sym} -300 -250 0 0 {name=l6 lab=0}
C {devices/vsource.sym} -200 -300 0 0 {name=Vsleep value=0 savecurrent=false}
C {devices/lab_pin.sym} -200 -350 0 0 {name=p7 sig_type=std_logic lab=sleep}
C {devices/gnd.sym} -200 -250 0 0 {name=l8 lab=0}
C {devices/isource.sym} -100 -300 0 0 {name=Ibias value=1u}
C {devices/lab_pin.sym} -100 -350 0 0 {name=p9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 -250 0 0 {name=p10 sig_type=std_logic lab=ibias}
C {devices/vsource.sym} -620 300 0 0 {name=Vclk value="PULSE(0 1.8 99.9n 200p 200p 499.8n 1u)" savecurrent=false}
C {devices/lab_pin.sym} -620 250 0 0 {name=p11 sig_type=std_logic lab=clk_src}
C {devices/gnd.sym} -620 350 0 0 {name=l12 lab=0}
C {devices/res.sym} -400 300 0 0 {name=Rclk value=100 m=1}
C {devices/lab_pin.sym} -400 250 0 0 {name=p13 sig_type=std_logic lab=clk_src}
C {devices/lab_pin.sym} -400 350 0 0 {name=p14 sig_type=std_logic lab=clk}
C {devices/vsource.sym} -300 300 0 0 {name=Vinp value=0.95 savecurrent=false}
C {devices/lab_pin.sym} -300 250 0 0 {name=p15 sig_type=std_logic lab=src_p}
C {devices/gnd.sym} -300 350 0 0 {name=l16 lab=0}
C {devices/res.sym} -200 300 0 0 {name=Rinp value=500 m=1}
C {devices/lab_pin.sym} -200 250 0 0 {name=p17 sig_type=std_logic lab=src_p}
C {devices/lab_pin.sym} -200 350 0 0 {name=p18 sig_type=std_logic lab=vinp}
C {devices/vsource.sym} -100 300 0 0 {name=Vinn value=0.85 savecurrent=false}
C {devices/lab_pin.sym} -100 250 0 0 {name=p19 sig_type=std_logic lab=src_n}
C {devices/gnd.sym} -100 350 0 0 {name=l20 lab=0}
C {devices/res.sym} 0 300 0 0 {name=Rinn value=500 m=1}
C {devices/lab_pin.sym} 0 250 0 0 {name=p21 sig_type=std_logic lab=src_n}
C {devices/lab_pin.sym} 0 350 0 0 {name=p22 sig_type=std_logic lab=vinn}
C {devices/capa.sym} 100 300 0 0 {name=Cp value=150f m=1}
C {devices/lab_pin.sym} 100 250 0 0 {name=p23 sig_type=std_logic lab=voutp}
C {devices/gnd.sym} 100 350 0 0 {name=l24 lab=0}
C {devices/capa.sym} 200 300 0 0 {name=Cn value=150f m=1}
C {devices/lab_pin.sym} 200 250 0 0 {name=p25 sig_type=std_logic lab=voutn}
C {devices/gnd.sym} 200 350 0 0 {name=l26 lab=0}
C {crosh_th.sym} 0 0 0 0 {name=xdut}
C {devices/lab_pin.sym} -160 -50 0 0 {name=p27 sig_type=std_logic lab=vinp}
C {devices/lab_pin.sym} -160 -30 0 0 {name=p28 sig_type=std_logic lab=vinn}
C {devices/lab_pin.sym} -160 -10 0 0 {name=p29 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -160 10 0 0 {name=p30 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -160 30 0 0 {name=p31 sig_type=std_logic lab=sleep}
C {devices/lab_pin.sym} -160 50 0 0 {name=p32 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 160 -10 0 1 {name=p33 sig_type=std_logic lab=voutp}
C {devices/lab_pin.sym} 160 10 0 1 {name=p34 sig_type=std_logic lab=voutn}
C {devices/lab_pin.sym} 0 -140 0 0 {name=p35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 140 0 0 {name=p36 sig_type=std_logic lab=vss}

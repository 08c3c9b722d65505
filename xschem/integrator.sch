v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=sum}
C {iopin.sym} -400 80 0 0 {name=p2 lab=out}
C {iopin.sym} -400 120 0 0 {name=p3 lab=vref}
C {iopin.sym} -400 160 0 0 {name=p4 lab=vinj}
C {iopin.sym} -400 200 0 0 {name=p5 lab=ibias}
C {ipin.sym} -400 240 0 0 {name=p6 lab=reset}
C {ipin.sym} -400 280 0 0 {name=p7 lab=reset_b}
C {ipin.sym} -400 320 0 0 {name=p8 lab=inject}
C {ipin.sym} -400 360 0 0 {name=p9 lab=inject_b}
C {ipin.sym} -400 400 0 0 {name=p10 lab=feedback0}
C {ipin.sym} -400 440 0 0 {name=p11 lab=feedback1}
C {ipin.sym} -400 480 0 0 {name=p12 lab=feedback2}
C {ipin.sym} -400 520 0 0 {name=p13 lab=feedback3}
C {ipin.sym} -400 560 0 0 {name=p14 lab=feedback0_b}
C {ipin.sym} -400 600 0 0 {name=p15 lab=feedback1_b}
C {ipin.sym} -400 640 0 0 {name=p16 lab=feedback2_b}
C {ipin.sym} -400 680 0 0 {name=p17 lab=feedback3_b}
C {ipin.sym} -400 720 0 0 {name=p18 lab=injection0}
C {ipin.sym} -400 760 0 0 {name=p19 lab=injection1}
C {ipin.sym} -400 800 0 0 {name=p20 lab=injection2}
C {ipin.sym} -400 840 0 0 {name=p21 lab=injection3}
C {ipin.sym} -400 880 0 0 {name=p22 lab=injection4}
C {ipin.sym} -400 920 0 0 {name=p23 lab=injection5}
C {ipin.sym} -400 960 0 0 {name=p24 lab=injection6}
C {ipin.sym} -400 1000 0 0 {name=p25 lab=injection7}
C {ipin.sym} -400 1040 0 0 {name=p26 lab=injection0_b}
C {ipin.sym} -400 1080 0 0 {name=p27 lab=injection1_b}
C {ipin.sym} -400 1120 0 0 {name=p28 lab=injection2_b}
C {ipin.sym} -400 1160 0 0 {name=p29 lab=injection3_b}
C {ipin.sym} -400 1200 0 0 {name=p30 lab=injection4_b}
C {ipin.sym} -400 1240 0 0 {name=p31 lab=injection5_b}
C {ipin.sym} -400 1280 0 0 {name=p32 lab=injection6_b}
C {ipin.sym} -400 1320 0 0 {name=p33 lab=injection7_b}
C {iopin.sym} -400 1360 0 0 {name=p34 lab=vdd}
C {iopin.sym} -400 1400 0 0 {name=p35 lab=vss}
C {ota.sym} 0 0 0 0 {name=xota}
C {lab_pin.sym} -80 -20 0 0 {name=l1 sig_type=std_logic lab=vref}
C {lab_pin.sym} -80 20 0 0 {name=l2 sig_type=std_logic lab=sum}
C {lab_pin.sym} 80 0 0 1 {name=l3 sig_type=std_logic lab=out}
C {lab_pin.sym} 0 -60 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 60 0 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -60 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {feedback_bank.sym} 400 0 0 0 {name=xfeedback}
C {lab_pin.sym} 320 -120 0 0 {name=l7 sig_type=std_logic lab=sum}
C {lab_pin.sym} 320 -80 0 0 {name=l8 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 -40 0 0 {name=l9 sig_type=std_logic lab=vref}
C {lab_pin.sym} 320 0 0 0 {name=l10 sig_type=std_logic lab=feedback0}
C {lab_pin.sym} 320 40 0 0 {name=l11 sig_type=std_logic lab=feedback1}
C {lab_pin.sym} 320 80 0 0 {name=l12 sig_type=std_logic lab=feedback2}
C {lab_pin.sym} 320 120 0 0 {name=l13 sig_type=std_logic lab=feedback3}
C {lab_pin.sym} 480 -100 0 1 {name=l14 sig_type=std_logic lab=feedback0_b}
C {lab_pin.sym} 480 -60 0 1 {name=l15 sig_type=std_logic lab=feedback1_b}
C {lab_pin.sym} 480 -20 0 1 {name=l16 sig_type=std_logic lab=feedback2_b}
C {lab_pin.sym} 480 20 0 1 {name=l17 sig_type=std_logic lab=feedback3_b}
C {lab_pin.sym} 480 60 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 100 0 1 {name=l19 sig_type=std_logic lab=vss}
C {hold_switch.sym} 800 0 0 0 {name=xreset}
C {lab_pin.sym} 720 0 0 0 {name=l20 sig_type=std_logic lab=out}
C {lab_pin.sym} 880 0 0 1 {name=l21 sig_type=std_logic lab=sum}
C {lab_pin.sym} 780 -80 0 0 {name=l22 sig_type=std_logic lab=reset}
C {lab_pin.sym} 780 80 0 0 {name=l23 sig_type=std_logic lab=reset_b}
C {lab_pin.sym} 820 -80 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 80 0 1 {name=l25 sig_type=std_logic lab=vss}
C {injection_bank.sym} 1200 0 0 0 {name=xinjection}
C {lab_pin.sym} 1120 0 0 0 {name=l26 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1280 -160 0 1 {name=l27 sig_type=std_logic lab=bottom0}
C {lab_pin.sym} 1280 -120 0 1 {name=l28 sig_type=std_logic lab=bottom1}
C {lab_pin.sym} 1280 -80 0 1 {name=l29 sig_type=std_logic lab=bottom2}
C {lab_pin.sym} 1280 -40 0 1 {name=l30 sig_type=std_logic lab=bottom3}
C {lab_pin.sym} 1280 0 0 1 {name=l31 sig_type=std_logic lab=bottom4}
C {lab_pin.sym} 1280 40 0 1 {name=l32 sig_type=std_logic lab=bottom5}
C {lab_pin.sym} 1280 80 0 1 {name=l33 sig_type=std_logic lab=bottom6}
C {lab_pin.sym} 1280 120 0 1 {name=l34 sig_type=std_logic lab=bottom7}
C {lab_pin.sym} 1280 160 0 1 {name=l35 sig_type=std_logic lab=vss}
C {injection_driver.sym} 0 800 0 0 {name=xdriver0}
C {lab_pin.sym} -100 720 0 0 {name=l36 sig_type=std_logic lab=bottom0}
C {lab_pin.sym} -100 760 0 0 {name=l37 sig_type=std_logic lab=injection0}
C {lab_pin.sym} -100 800 0 0 {name=l38 sig_type=std_logic lab=injection0_b}
C {lab_pin.sym} -100 840 0 0 {name=l39 sig_type=std_logic lab=inject}
C {lab_pin.sym} -100 880 0 0 {name=l40 sig_type=std_logic lab=inject_b}
C {lab_pin.sym} 100 720 0 1 {name=l41 sig_type=std_logic lab=vinj}
C {lab_pin.sym} 100 760 0 1 {name=l42 sig_type=std_logic lab=vss}
C {injection_driver.sym} 400 800 0 0 {name=xdriver1}
C {lab_pin.sym} 300 720 0 0 {name=l43 sig_type=std_logic lab=bottom1}
C {lab_pin.sym} 300 760 0 0 {name=l44 sig_type=std_logic lab=injection1}
C {lab_pin.sym} 300 800 0 0 {name=l45 sig_type=std_logic lab=injection1_b}
C {lab_pin.sym} 300 840 0 0 {name=l46 sig_type=std_logic lab=inject}
C {lab_pin.sym} 300 880 0 0 {name=l47 sig_type=std_logic lab=inject_b}
C {lab_pin.sym} 500 720 0 1 {name=l48 sig_type=std_logic lab=vinj}
C {lab_pin.sym} 500 760 0 1 {name=l49 sig_type=std_logic lab=vss}
C {injection_driver.sym} 800 800 0 0 {name=xdriver2}
C {lab_pin.sym} 700 720 0 0 {name=l50 sig_type=std_logic lab=bottom2}
C {lab_pin.sym} 700 760 0 0 {name=l51 sig_type=std_logic lab=injection2}
C {lab_pin.sym} 700 800 0 0 {name=l52 sig_type=std_logic lab=injection2_b}
C {lab_pin.sym} 700 840 0 0 {name=l53 sig_type=std_logic lab=inject}
C {lab_pin.sym} 700 880 0 0 {name=l54 sig_type=std_logic lab=inject_b}
C {lab_pin.sym} 900 720 0 1 {name=l55 sig_type=std_logic lab=vinj}
C {lab_pin.sym} 900 760 0 1 {name=l56 sig_type=std_logic lab=vss}
C {injection_driver.sym} 1200 800 0 0 {name=xdriver3}
C {lab_pin.sym} 1100 720 0 0 {name=l57 sig_type=std_logic lab=bottom3}
C {lab_pin.sym} 1100 760 0 0 {name=l58 sig_type=std_logic lab=injection3}
C {lab_pin.sym} 1100 800 0 0 {name=l59 sig_type=std_logic lab=injection3_b}
C {lab_pin.sym} 1100 840 0 0 {name=l60 sig_type=std_logic lab=inject}
C {lab_pin.sym} 1100 880 0 0 {name=l61 sig_type=std_logic lab=inject_b}
C {lab_pin.sym} 1300 720 0 1 {name=l62 sig_type=std_logic lab=vinj}
C {lab_pin.sym} 1300 760 0 1 {name=l63 sig_type=std_logic lab=vss}
C {injection_driver.sym} 1600 800 0 0 {name=xdriver4}
C {lab_pin.sym} 1500 720 0 0 {name=l64 sig_type=std_logic lab=bottom4}
C {lab_pin.sym} 1500 760 0 0 {name=l65 sig_type=std_logic lab=injection4}
C {lab_pin.sym} 1500 800 0 0 {name=l66 sig_type=std_logic lab=injection4_b}
C {lab_pin.sym} 1500 840 0 0 {name=l67 sig_type=std_logic lab=inject}
C {lab_pin.sym} 1500 880 0 0 {name=l68 sig_type=std_logic lab=inject_b}
C {lab_pin.sym} 1700 720 0 1 {name=l69 sig_type=std_logic lab=vinj}
C {lab_pin.sym} 1700 760 0 1 {name=l70 sig_type=std_logic lab=vss}
C {injection_driver.sym} 2000 800 0 0 {name=xdriver5}
C {lab_pin.sym} 1900 720 0 0 {name=l71 sig_type=std_logic lab=bottom5}
C {lab_pin.sym} 1900 760 0 0 {name=l72 sig_type=std_logic lab=injection5}
C {lab_pin.sym} 1900 800 0 0 {name=l73 sig_type=std_logic lab=injection5_b}
C {lab_pin.sym} 1900 840 0 0 {name=l74 sig_type=std_logic lab=inject}
C {lab_pin.sym} 1900 880 0 0 {name=l75 sig_type=std_logic lab=inject_b}
C {lab_pin.sym} 2100 720 0 1 {name=l76 sig_type=std_logic lab=vinj}
C {lab_pin.sym} 2100 760 0 1 {name=l77 sig_type=std_logic lab=vss}
C {injection_driver.sym} 2400 800 0 0 {name=xdriver6}
C {lab_pin.sym} 2300 720 0 0 {name=l78 sig_type=std_logic lab=bottom6}
C {lab_pin.sym} 2300 760 0 0 {name=l79 sig_type=std_logic lab=injection6}
C {lab_pin.sym} 2300 800 0 0 {name=l80 sig_type=std_logic lab=injection6_b}
C {lab_pin.sym} 2300 840 0 0 {name=l81 sig_type=std_logic lab=inject}
C {lab_pin.sym} 2300 880 0 0 {name=l82 sig_type=std_logic lab=inject_b}
C {lab_pin.sym} 2500 720 0 1 {name=l83 sig_type=std_logic lab=vinj}
C {lab_pin.sym} 2500 760 0 1 {name=l84 sig_type=std_logic lab=vss}
C {injection_driver.sym} 2800 800 0 0 {name=xdriver7}
C {lab_pin.sym} 2700 720 0 0 {name=l85 sig_type=std_logic lab=bottom7}
C {lab_pin.sym} 2700 760 0 0 {name=l86 sig_type=std_logic lab=injection7}
C {lab_pin.sym} 2700 800 0 0 {name=l87 sig_type=std_logic lab=injection7_b}
C {lab_pin.sym} 2700 840 0 0 {name=l88 sig_type=std_logic lab=inject}
C {lab_pin.sym} 2700 880 0 0 {name=l89 sig_type=std_logic lab=inject_b}
C {lab_pin.sym} 2900 720 0 1 {name=l90 sig_type=std_logic lab=vinj}
C {lab_pin.sym} 2900 760 0 1 {name=l91 sig_type=std_logic lab=vss}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmp: clocked comparator for the trim read-out, vctrl (inp) against vmid (inn)} -560 -760 0 0 0.3 0.3 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=inp}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=inn}
C {opin.sym} 900 -400 0 0 {name=p4 lab=out}
C {iopin.sym} 900 -360 0 0 {name=p5 lab=vdd}
C {iopin.sym} 900 -320 0 0 {name=p6 lab=vss}
T {ap/an precharge: 1 fin, weak (0 / 0.5 mV of sigma at tt / ss)} -560 -240 0 0 0.2 0.2 {}
C {sym/plvt.sym} -500 -140 0 0 {name=N8 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -480 -170 0 0 {name=l1001 lab=ap}
C {lab_pin.sym} -520 -140 0 0 {name=l1002 lab=clk}
C {lab_pin.sym} -480 -110 0 0 {name=l1003 lab=vdd}
C {lab_pin.sym} -480 -140 0 0 {name=l1004 lab=vdd}
C {sym/plvt.sym} -400 -140 0 0 {name=N9 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -380 -170 0 0 {name=l1005 lab=an}
C {lab_pin.sym} -420 -140 0 0 {name=l1006 lab=clk}
C {lab_pin.sym} -380 -110 0 0 {name=l1007 lab=vdd}
C {lab_pin.sym} -380 -140 0 0 {name=l1008 lab=vdd}
T {xp/xn precharge: 4 fins, carries the trickle while clk is low} -260 -240 0 0 0.2 0.2 {}
C {sym/plvt.sym} -200 -140 0 0 {name=N10 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} -180 -170 0 0 {name=l1009 lab=xp}
C {lab_pin.sym} -220 -140 0 0 {name=l1010 lab=clk}
C {lab_pin.sym} -180 -110 0 0 {name=l1011 lab=vdd}
C {lab_pin.sym} -180 -140 0 0 {name=l1012 lab=vdd}
C {sym/plvt.sym} -100 -140 0 0 {name=N11 model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} -80 -170 0 0 {name=l1013 lab=xn}
C {lab_pin.sym} -120 -140 0 0 {name=l1014 lab=clk}
C {lab_pin.sym} -80 -110 0 0 {name=l1015 lab=vdd}
C {lab_pin.sym} -80 -140 0 0 {name=l1016 lab=vdd}
T {latch pmos: stacks of four 2-fin gates, acts last (0.5 / 1.7 mV)} -1260 -340 0 0 0.2 0.2 {}
C {sym/plvt.sym} -1200 -240 0 0 {name=N6a model=pmos_lvt nfin=2 l=20n sj=0}
C {lab_pin.sym} -1180 -270 0 0 {name=l1017 lab=ap}
C {lab_pin.sym} -1220 -240 0 0 {name=l1018 lab=an}
C {lab_pin.sym} -1180 -210 0 0 {name=l1019 lab=n6m1}
C {lab_pin.sym} -1180 -240 0 0 {name=l1020 lab=vdd}
C {sym/plvt.sym} -1200 -160 0 0 {name=N6b model=pmos_lvt nfin=2 l=20n sj=0}
C {lab_pin.sym} -1180 -190 0 0 {name=l1021 lab=n6m1}
C {lab_pin.sym} -1220 -160 0 0 {name=l1022 lab=an}
C {lab_pin.sym} -1180 -130 0 0 {name=l1023 lab=n6m2}
C {lab_pin.sym} -1180 -160 0 0 {name=l1024 lab=vdd}
C {sym/plvt.sym} -1200 -80 0 0 {name=N6c model=pmos_lvt nfin=2 l=20n sj=0}
C {lab_pin.sym} -1180 -110 0 0 {name=l1025 lab=n6m2}
C {lab_pin.sym} -1220 -80 0 0 {name=l1026 lab=an}
C {lab_pin.sym} -1180 -50 0 0 {name=l1027 lab=n6m3}
C {lab_pin.sym} -1180 -80 0 0 {name=l1028 lab=vdd}
C {sym/plvt.sym} -1200 0 0 0 {name=N6d model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -1180 -30 0 0 {name=l1029 lab=n6m3}
C {lab_pin.sym} -1220 0 0 0 {name=l1030 lab=an}
C {lab_pin.sym} -1180 30 0 0 {name=l1031 lab=vdd}
C {lab_pin.sym} -1180 0 0 0 {name=l1032 lab=vdd}
C {sym/plvt.sym} -1100 -240 0 0 {name=N7a model=pmos_lvt nfin=2 l=20n sj=0}
C {lab_pin.sym} -1080 -270 0 0 {name=l1033 lab=an}
C {lab_pin.sym} -1120 -240 0 0 {name=l1034 lab=ap}
C {lab_pin.sym} -1080 -210 0 0 {name=l1035 lab=n7m1}
C {lab_pin.sym} -1080 -240 0 0 {name=l1036 lab=vdd}
C {sym/plvt.sym} -1100 -160 0 0 {name=N7b model=pmos_lvt nfin=2 l=20n sj=0}
C {lab_pin.sym} -1080 -190 0 0 {name=l1037 lab=n7m1}
C {lab_pin.sym} -1120 -160 0 0 {name=l1038 lab=ap}
C {lab_pin.sym} -1080 -130 0 0 {name=l1039 lab=n7m2}
C {lab_pin.sym} -1080 -160 0 0 {name=l1040 lab=vdd}
C {sym/plvt.sym} -1100 -80 0 0 {name=N7c model=pmos_lvt nfin=2 l=20n sj=0}
C {lab_pin.sym} -1080 -110 0 0 {name=l1041 lab=n7m2}
C {lab_pin.sym} -1120 -80 0 0 {name=l1042 lab=ap}
C {lab_pin.sym} -1080 -50 0 0 {name=l1043 lab=n7m3}
C {lab_pin.sym} -1080 -80 0 0 {name=l1044 lab=vdd}
C {sym/plvt.sym} -1100 0 0 0 {name=N7d model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} -1080 -30 0 0 {name=l1045 lab=n7m3}
C {lab_pin.sym} -1120 0 0 0 {name=l1046 lab=ap}
C {lab_pin.sym} -1080 30 0 0 {name=l1047 lab=vdd}
C {lab_pin.sym} -1080 0 0 0 {name=l1048 lab=vdd}
T {latch nmos: stacks of three 12-fin gates; their gate charge couples xp onto an against the input (a six-stack read +12 mV at ff)} -1560 -380 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -1500 -240 0 0 {name=N4a model=nmos_lvt nfin=12 l=20n sj=0}
C {lab_pin.sym} -1480 -270 0 0 {name=l1049 lab=ap}
C {lab_pin.sym} -1520 -240 0 0 {name=l1050 lab=an}
C {lab_pin.sym} -1480 -210 0 0 {name=l1051 lab=n4m1}
C {lab_pin.sym} -1480 -240 0 0 {name=l1052 lab=vss}
C {sym/nlvt.sym} -1500 -160 0 0 {name=N4b model=nmos_lvt nfin=12 l=20n sj=0}
C {lab_pin.sym} -1480 -190 0 0 {name=l1053 lab=n4m1}
C {lab_pin.sym} -1520 -160 0 0 {name=l1054 lab=an}
C {lab_pin.sym} -1480 -130 0 0 {name=l1055 lab=n4m2}
C {lab_pin.sym} -1480 -160 0 0 {name=l1056 lab=vss}
C {sym/nlvt.sym} -1500 -80 0 0 {name=N4c model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} -1480 -110 0 0 {name=l1057 lab=n4m2}
C {lab_pin.sym} -1520 -80 0 0 {name=l1058 lab=an}
C {lab_pin.sym} -1480 -50 0 0 {name=l1059 lab=xp}
C {lab_pin.sym} -1480 -80 0 0 {name=l1060 lab=vss}
C {sym/nlvt.sym} -1400 -240 0 0 {name=N5a model=nmos_lvt nfin=12 l=20n sj=0}
C {lab_pin.sym} -1380 -270 0 0 {name=l1073 lab=an}
C {lab_pin.sym} -1420 -240 0 0 {name=l1074 lab=ap}
C {lab_pin.sym} -1380 -210 0 0 {name=l1075 lab=n5m1}
C {lab_pin.sym} -1380 -240 0 0 {name=l1076 lab=vss}
C {sym/nlvt.sym} -1400 -160 0 0 {name=N5b model=nmos_lvt nfin=12 l=20n sj=0}
C {lab_pin.sym} -1380 -190 0 0 {name=l1077 lab=n5m1}
C {lab_pin.sym} -1420 -160 0 0 {name=l1078 lab=ap}
C {lab_pin.sym} -1380 -130 0 0 {name=l1079 lab=n5m2}
C {lab_pin.sym} -1380 -160 0 0 {name=l1080 lab=vss}
C {sym/nlvt.sym} -1400 -80 0 0 {name=N5c model=nmos_lvt nfin=12 l=20n}
C {lab_pin.sym} -1380 -110 0 0 {name=l1081 lab=n5m2}
C {lab_pin.sym} -1420 -80 0 0 {name=l1082 lab=ap}
C {lab_pin.sym} -1380 -50 0 0 {name=l1083 lab=xn}
C {lab_pin.sym} -1380 -80 0 0 {name=l1084 lab=vss}
T {input pair: stacks of eighteen 32-fin gates, its area sets the offset (1.4 / 1.5 mV)} -1860 -420 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -1800 -240 0 0 {name=N2a model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1780 -270 0 0 {name=l1097 lab=xp}
C {lab_pin.sym} -1820 -240 0 0 {name=l1098 lab=inp}
C {lab_pin.sym} -1780 -210 0 0 {name=l1099 lab=n2m1}
C {lab_pin.sym} -1780 -240 0 0 {name=l1100 lab=vss}
C {sym/nlvt.sym} -1800 -160 0 0 {name=N2b model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1780 -190 0 0 {name=l1101 lab=n2m1}
C {lab_pin.sym} -1820 -160 0 0 {name=l1102 lab=inp}
C {lab_pin.sym} -1780 -130 0 0 {name=l1103 lab=n2m2}
C {lab_pin.sym} -1780 -160 0 0 {name=l1104 lab=vss}
C {sym/nlvt.sym} -1800 -80 0 0 {name=N2c model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1780 -110 0 0 {name=l1105 lab=n2m2}
C {lab_pin.sym} -1820 -80 0 0 {name=l1106 lab=inp}
C {lab_pin.sym} -1780 -50 0 0 {name=l1107 lab=n2m3}
C {lab_pin.sym} -1780 -80 0 0 {name=l1108 lab=vss}
C {sym/nlvt.sym} -1800 0 0 0 {name=N2d model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1780 -30 0 0 {name=l1109 lab=n2m3}
C {lab_pin.sym} -1820 0 0 0 {name=l1110 lab=inp}
C {lab_pin.sym} -1780 30 0 0 {name=l1111 lab=n2m4}
C {lab_pin.sym} -1780 0 0 0 {name=l1112 lab=vss}
C {sym/nlvt.sym} -1800 80 0 0 {name=N2e model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1780 50 0 0 {name=l1113 lab=n2m4}
C {lab_pin.sym} -1820 80 0 0 {name=l1114 lab=inp}
C {lab_pin.sym} -1780 110 0 0 {name=l1115 lab=n2m5}
C {lab_pin.sym} -1780 80 0 0 {name=l1116 lab=vss}
C {sym/nlvt.sym} -1800 160 0 0 {name=N2f model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1780 130 0 0 {name=l1117 lab=n2m5}
C {lab_pin.sym} -1820 160 0 0 {name=l1118 lab=inp}
C {lab_pin.sym} -1780 190 0 0 {name=l1119 lab=n2m6}
C {lab_pin.sym} -1780 160 0 0 {name=l1120 lab=vss}
C {sym/nlvt.sym} -1800 240 0 0 {name=N2g model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1780 210 0 0 {name=l1121 lab=n2m6}
C {lab_pin.sym} -1820 240 0 0 {name=l1122 lab=inp}
C {lab_pin.sym} -1780 270 0 0 {name=l1123 lab=n2m7}
C {lab_pin.sym} -1780 240 0 0 {name=l1124 lab=vss}
C {sym/nlvt.sym} -1800 320 0 0 {name=N2h model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1780 290 0 0 {name=l1125 lab=n2m7}
C {lab_pin.sym} -1820 320 0 0 {name=l1126 lab=inp}
C {lab_pin.sym} -1780 350 0 0 {name=l1127 lab=n2m8}
C {lab_pin.sym} -1780 320 0 0 {name=l1128 lab=vss}
C {sym/nlvt.sym} -1800 400 0 0 {name=N2i model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1780 370 0 0 {name=l1129 lab=n2m8}
C {lab_pin.sym} -1820 400 0 0 {name=l1130 lab=inp}
C {lab_pin.sym} -1780 430 0 0 {name=l1131 lab=n2m9}
C {lab_pin.sym} -1780 400 0 0 {name=l1132 lab=vss}
C {sym/nlvt.sym} -1800 480 0 0 {name=N2j model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1780 450 0 0 {name=l1133 lab=n2m9}
C {lab_pin.sym} -1820 480 0 0 {name=l1134 lab=inp}
C {lab_pin.sym} -1780 510 0 0 {name=l1135 lab=n2m10}
C {lab_pin.sym} -1780 480 0 0 {name=l1136 lab=vss}
C {sym/nlvt.sym} -1800 560 0 0 {name=N2k model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1780 530 0 0 {name=l1137 lab=n2m10}
C {lab_pin.sym} -1820 560 0 0 {name=l1138 lab=inp}
C {lab_pin.sym} -1780 590 0 0 {name=l1139 lab=n2m11}
C {lab_pin.sym} -1780 560 0 0 {name=l1140 lab=vss}
C {sym/nlvt.sym} -1800 640 0 0 {name=N2l model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1780 610 0 0 {name=l1141 lab=n2m11}
C {lab_pin.sym} -1820 640 0 0 {name=l1142 lab=inp}
C {lab_pin.sym} -1780 670 0 0 {name=l1143 lab=n2m12}
C {lab_pin.sym} -1780 640 0 0 {name=l1144 lab=vss}
C {sym/nlvt.sym} -1800 720 0 0 {name=N2m model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1780 690 0 0 {name=l1145 lab=n2m12}
C {lab_pin.sym} -1820 720 0 0 {name=l1146 lab=inp}
C {lab_pin.sym} -1780 750 0 0 {name=l1147 lab=n2m13}
C {lab_pin.sym} -1780 720 0 0 {name=l1148 lab=vss}
C {sym/nlvt.sym} -1800 800 0 0 {name=N2n model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1780 770 0 0 {name=l1149 lab=n2m13}
C {lab_pin.sym} -1820 800 0 0 {name=l1150 lab=inp}
C {lab_pin.sym} -1780 830 0 0 {name=l1151 lab=n2m14}
C {lab_pin.sym} -1780 800 0 0 {name=l1152 lab=vss}
C {sym/nlvt.sym} -1800 880 0 0 {name=N2o model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1780 850 0 0 {name=l1153 lab=n2m14}
C {lab_pin.sym} -1820 880 0 0 {name=l1154 lab=inp}
C {lab_pin.sym} -1780 910 0 0 {name=l1155 lab=n2m15}
C {lab_pin.sym} -1780 880 0 0 {name=l1156 lab=vss}
C {sym/nlvt.sym} -1800 960 0 0 {name=N2p model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1780 930 0 0 {name=l1157 lab=n2m15}
C {lab_pin.sym} -1820 960 0 0 {name=l1158 lab=inp}
C {lab_pin.sym} -1780 990 0 0 {name=l1159 lab=n2m16}
C {lab_pin.sym} -1780 960 0 0 {name=l1160 lab=vss}
C {sym/nlvt.sym} -1800 1040 0 0 {name=N2q model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1780 1010 0 0 {name=l1161 lab=n2m16}
C {lab_pin.sym} -1820 1040 0 0 {name=l1162 lab=inp}
C {lab_pin.sym} -1780 1070 0 0 {name=l1163 lab=n2m17}
C {lab_pin.sym} -1780 1040 0 0 {name=l1164 lab=vss}
C {sym/nlvt.sym} -1800 1120 0 0 {name=N2r model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} -1780 1090 0 0 {name=l1165 lab=n2m17}
C {lab_pin.sym} -1820 1120 0 0 {name=l1166 lab=inp}
C {lab_pin.sym} -1780 1150 0 0 {name=l1167 lab=sc}
C {lab_pin.sym} -1780 1120 0 0 {name=l1168 lab=vss}
C {sym/nlvt.sym} -1700 -240 0 0 {name=N3a model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1680 -270 0 0 {name=l1169 lab=xn}
C {lab_pin.sym} -1720 -240 0 0 {name=l1170 lab=inn}
C {lab_pin.sym} -1680 -210 0 0 {name=l1171 lab=n3m1}
C {lab_pin.sym} -1680 -240 0 0 {name=l1172 lab=vss}
C {sym/nlvt.sym} -1700 -160 0 0 {name=N3b model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1680 -190 0 0 {name=l1173 lab=n3m1}
C {lab_pin.sym} -1720 -160 0 0 {name=l1174 lab=inn}
C {lab_pin.sym} -1680 -130 0 0 {name=l1175 lab=n3m2}
C {lab_pin.sym} -1680 -160 0 0 {name=l1176 lab=vss}
C {sym/nlvt.sym} -1700 -80 0 0 {name=N3c model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1680 -110 0 0 {name=l1177 lab=n3m2}
C {lab_pin.sym} -1720 -80 0 0 {name=l1178 lab=inn}
C {lab_pin.sym} -1680 -50 0 0 {name=l1179 lab=n3m3}
C {lab_pin.sym} -1680 -80 0 0 {name=l1180 lab=vss}
C {sym/nlvt.sym} -1700 0 0 0 {name=N3d model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1680 -30 0 0 {name=l1181 lab=n3m3}
C {lab_pin.sym} -1720 0 0 0 {name=l1182 lab=inn}
C {lab_pin.sym} -1680 30 0 0 {name=l1183 lab=n3m4}
C {lab_pin.sym} -1680 0 0 0 {name=l1184 lab=vss}
C {sym/nlvt.sym} -1700 80 0 0 {name=N3e model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1680 50 0 0 {name=l1185 lab=n3m4}
C {lab_pin.sym} -1720 80 0 0 {name=l1186 lab=inn}
C {lab_pin.sym} -1680 110 0 0 {name=l1187 lab=n3m5}
C {lab_pin.sym} -1680 80 0 0 {name=l1188 lab=vss}
C {sym/nlvt.sym} -1700 160 0 0 {name=N3f model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1680 130 0 0 {name=l1189 lab=n3m5}
C {lab_pin.sym} -1720 160 0 0 {name=l1190 lab=inn}
C {lab_pin.sym} -1680 190 0 0 {name=l1191 lab=n3m6}
C {lab_pin.sym} -1680 160 0 0 {name=l1192 lab=vss}
C {sym/nlvt.sym} -1700 240 0 0 {name=N3g model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1680 210 0 0 {name=l1193 lab=n3m6}
C {lab_pin.sym} -1720 240 0 0 {name=l1194 lab=inn}
C {lab_pin.sym} -1680 270 0 0 {name=l1195 lab=n3m7}
C {lab_pin.sym} -1680 240 0 0 {name=l1196 lab=vss}
C {sym/nlvt.sym} -1700 320 0 0 {name=N3h model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1680 290 0 0 {name=l1197 lab=n3m7}
C {lab_pin.sym} -1720 320 0 0 {name=l1198 lab=inn}
C {lab_pin.sym} -1680 350 0 0 {name=l1199 lab=n3m8}
C {lab_pin.sym} -1680 320 0 0 {name=l1200 lab=vss}
C {sym/nlvt.sym} -1700 400 0 0 {name=N3i model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1680 370 0 0 {name=l1201 lab=n3m8}
C {lab_pin.sym} -1720 400 0 0 {name=l1202 lab=inn}
C {lab_pin.sym} -1680 430 0 0 {name=l1203 lab=n3m9}
C {lab_pin.sym} -1680 400 0 0 {name=l1204 lab=vss}
C {sym/nlvt.sym} -1700 480 0 0 {name=N3j model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1680 450 0 0 {name=l1205 lab=n3m9}
C {lab_pin.sym} -1720 480 0 0 {name=l1206 lab=inn}
C {lab_pin.sym} -1680 510 0 0 {name=l1207 lab=n3m10}
C {lab_pin.sym} -1680 480 0 0 {name=l1208 lab=vss}
C {sym/nlvt.sym} -1700 560 0 0 {name=N3k model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1680 530 0 0 {name=l1209 lab=n3m10}
C {lab_pin.sym} -1720 560 0 0 {name=l1210 lab=inn}
C {lab_pin.sym} -1680 590 0 0 {name=l1211 lab=n3m11}
C {lab_pin.sym} -1680 560 0 0 {name=l1212 lab=vss}
C {sym/nlvt.sym} -1700 640 0 0 {name=N3l model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1680 610 0 0 {name=l1213 lab=n3m11}
C {lab_pin.sym} -1720 640 0 0 {name=l1214 lab=inn}
C {lab_pin.sym} -1680 670 0 0 {name=l1215 lab=n3m12}
C {lab_pin.sym} -1680 640 0 0 {name=l1216 lab=vss}
C {sym/nlvt.sym} -1700 720 0 0 {name=N3m model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1680 690 0 0 {name=l1217 lab=n3m12}
C {lab_pin.sym} -1720 720 0 0 {name=l1218 lab=inn}
C {lab_pin.sym} -1680 750 0 0 {name=l1219 lab=n3m13}
C {lab_pin.sym} -1680 720 0 0 {name=l1220 lab=vss}
C {sym/nlvt.sym} -1700 800 0 0 {name=N3n model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1680 770 0 0 {name=l1221 lab=n3m13}
C {lab_pin.sym} -1720 800 0 0 {name=l1222 lab=inn}
C {lab_pin.sym} -1680 830 0 0 {name=l1223 lab=n3m14}
C {lab_pin.sym} -1680 800 0 0 {name=l1224 lab=vss}
C {sym/nlvt.sym} -1700 880 0 0 {name=N3o model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1680 850 0 0 {name=l1225 lab=n3m14}
C {lab_pin.sym} -1720 880 0 0 {name=l1226 lab=inn}
C {lab_pin.sym} -1680 910 0 0 {name=l1227 lab=n3m15}
C {lab_pin.sym} -1680 880 0 0 {name=l1228 lab=vss}
C {sym/nlvt.sym} -1700 960 0 0 {name=N3p model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1680 930 0 0 {name=l1229 lab=n3m15}
C {lab_pin.sym} -1720 960 0 0 {name=l1230 lab=inn}
C {lab_pin.sym} -1680 990 0 0 {name=l1231 lab=n3m16}
C {lab_pin.sym} -1680 960 0 0 {name=l1232 lab=vss}
C {sym/nlvt.sym} -1700 1040 0 0 {name=N3q model=nmos_lvt nfin=32 l=20n sj=0}
C {lab_pin.sym} -1680 1010 0 0 {name=l1233 lab=n3m16}
C {lab_pin.sym} -1720 1040 0 0 {name=l1234 lab=inn}
C {lab_pin.sym} -1680 1070 0 0 {name=l1235 lab=n3m17}
C {lab_pin.sym} -1680 1040 0 0 {name=l1236 lab=vss}
C {sym/nlvt.sym} -1700 1120 0 0 {name=N3r model=nmos_lvt nfin=32 l=20n}
C {lab_pin.sym} -1680 1090 0 0 {name=l1237 lab=n3m17}
C {lab_pin.sym} -1720 1120 0 0 {name=l1238 lab=inn}
C {lab_pin.sym} -1680 1150 0 0 {name=l1239 lab=sc}
C {lab_pin.sym} -1680 1120 0 0 {name=l1240 lab=vss}
T {tail: 4 fins, off while clk is low} -260 200 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -200 320 0 0 {name=N1 model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} -180 290 0 0 {name=l1241 lab=sc}
C {lab_pin.sym} -220 320 0 0 {name=l1242 lab=clk}
C {lab_pin.sym} -180 350 0 0 {name=l1243 lab=vss}
C {lab_pin.sym} -180 320 0 0 {name=l1244 lab=vss}
T {trickle: 1 fin, always on; holds the pair's inner nodes still between strobes} -260 420 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -200 520 0 0 {name=N20 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -180 490 0 0 {name=l1245 lab=sc}
C {lab_pin.sym} -220 520 0 0 {name=l1246 lab=vdd}
C {lab_pin.sym} -180 550 0 0 {name=l1247 lab=vss}
C {lab_pin.sym} -180 520 0 0 {name=l1248 lab=vss}
T {kick cancel: 96-fin gates switched by clk give back the charge the pair draws at the strobe (under 0.05 mV)} -560 620 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -500 720 0 0 {name=N22 model=nmos_lvt nfin=96 l=20n}
C {lab_pin.sym} -480 690 0 0 {name=l1249 lab=clk}
C {lab_pin.sym} -520 720 0 0 {name=l1250 lab=inp}
C {lab_pin.sym} -480 750 0 0 {name=l1251 lab=clk}
C {lab_pin.sym} -480 720 0 0 {name=l1252 lab=vss}
C {sym/nlvt.sym} -400 720 0 0 {name=N23 model=nmos_lvt nfin=96 l=20n}
C {lab_pin.sym} -380 690 0 0 {name=l1253 lab=clk}
C {lab_pin.sym} -420 720 0 0 {name=l1254 lab=inn}
C {lab_pin.sym} -380 750 0 0 {name=l1255 lab=clk}
C {lab_pin.sym} -380 720 0 0 {name=l1256 lab=vss}
T {output: equal inverters on ap and an, then a nor set-reset latch (a latch on ap and an loads them by its state: 27 mV of hysteresis at ff)} 200 -240 0 0 0.2 0.2 {}
C {sym/plvt.sym} 300 -120 0 0 {name=N12 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 320 -150 0 0 {name=l2001 lab=apb}
C {lab_pin.sym} 280 -120 0 0 {name=l2002 lab=ap}
C {lab_pin.sym} 320 -90 0 0 {name=l2003 lab=vdd}
C {lab_pin.sym} 320 -120 0 0 {name=l2004 lab=vdd}
C {sym/nlvt.sym} 300 -20 0 0 {name=N13 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 320 -50 0 0 {name=l2005 lab=apb}
C {lab_pin.sym} 280 -20 0 0 {name=l2006 lab=ap}
C {lab_pin.sym} 320 10 0 0 {name=l2007 lab=vss}
C {lab_pin.sym} 320 -20 0 0 {name=l2008 lab=vss}
C {sym/plvt.sym} 400 -120 0 0 {name=N14 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 -150 0 0 {name=l2009 lab=anb}
C {lab_pin.sym} 380 -120 0 0 {name=l2010 lab=an}
C {lab_pin.sym} 420 -90 0 0 {name=l2011 lab=vdd}
C {lab_pin.sym} 420 -120 0 0 {name=l2012 lab=vdd}
C {sym/nlvt.sym} 400 -20 0 0 {name=N15 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 420 -50 0 0 {name=l2013 lab=anb}
C {lab_pin.sym} 380 -20 0 0 {name=l2014 lab=an}
C {lab_pin.sym} 420 10 0 0 {name=l2015 lab=vss}
C {lab_pin.sym} 420 -20 0 0 {name=l2016 lab=vss}
C {sym/plvt.sym} 550 -200 0 0 {name=N16 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 570 -230 0 0 {name=l2017 lab=m1}
C {lab_pin.sym} 530 -200 0 0 {name=l2018 lab=apb}
C {lab_pin.sym} 570 -170 0 0 {name=l2019 lab=vdd}
C {lab_pin.sym} 570 -200 0 0 {name=l2020 lab=vdd}
C {sym/plvt.sym} 550 -120 0 0 {name=N17 model=pmos_lvt nfin=1 l=20n sj=0}
C {lab_pin.sym} 570 -150 0 0 {name=l2021 lab=outb}
C {lab_pin.sym} 530 -120 0 0 {name=l2022 lab=out}
C {lab_pin.sym} 570 -90 0 0 {name=l2023 lab=m1}
C {lab_pin.sym} 570 -120 0 0 {name=l2024 lab=vdd}
C {sym/nlvt.sym} 550 -20 0 0 {name=N18 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 570 -50 0 0 {name=l2025 lab=outb}
C {lab_pin.sym} 530 -20 0 0 {name=l2026 lab=apb}
C {lab_pin.sym} 570 10 0 0 {name=l2027 lab=vss}
C {lab_pin.sym} 570 -20 0 0 {name=l2028 lab=vss}
C {sym/nlvt.sym} 650 -20 0 0 {name=N19 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 670 -50 0 0 {name=l2029 lab=outb}
C {lab_pin.sym} 630 -20 0 0 {name=l2030 lab=out}
C {lab_pin.sym} 670 10 0 0 {name=l2031 lab=vss}
C {lab_pin.sym} 670 -20 0 0 {name=l2032 lab=vss}
C {sym/plvt.sym} 750 -200 0 0 {name=N24 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 770 -230 0 0 {name=l2033 lab=m2}
C {lab_pin.sym} 730 -200 0 0 {name=l2034 lab=anb}
C {lab_pin.sym} 770 -170 0 0 {name=l2035 lab=vdd}
C {lab_pin.sym} 770 -200 0 0 {name=l2036 lab=vdd}
C {sym/plvt.sym} 750 -120 0 0 {name=N25 model=pmos_lvt nfin=1 l=20n sj=0}
C {lab_pin.sym} 770 -150 0 0 {name=l2037 lab=out}
C {lab_pin.sym} 730 -120 0 0 {name=l2038 lab=outb}
C {lab_pin.sym} 770 -90 0 0 {name=l2039 lab=m2}
C {lab_pin.sym} 770 -120 0 0 {name=l2040 lab=vdd}
C {sym/nlvt.sym} 750 -20 0 0 {name=N26 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 770 -50 0 0 {name=l2041 lab=out}
C {lab_pin.sym} 730 -20 0 0 {name=l2042 lab=anb}
C {lab_pin.sym} 770 10 0 0 {name=l2043 lab=vss}
C {lab_pin.sym} 770 -20 0 0 {name=l2044 lab=vss}
C {sym/nlvt.sym} 850 -20 0 0 {name=N27 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} 870 -50 0 0 {name=l2045 lab=out}
C {lab_pin.sym} 830 -20 0 0 {name=l2046 lab=outb}
C {lab_pin.sym} 870 10 0 0 {name=l2047 lab=vss}
C {lab_pin.sym} 870 -20 0 0 {name=l2048 lab=vss}
C {capa.sym} 740 340 0 0 {name=C11 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 740 310 0 0 {name=l2101 lab=apb}
C {lab_pin.sym} 740 370 0 0 {name=l2102 lab=vss}
C {capa.sym} 800 340 0 0 {name=C12 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 800 310 0 0 {name=l2103 lab=anb}
C {lab_pin.sym} 800 370 0 0 {name=l2104 lab=vss}
T {wire loads; c10: inn's hold cap, equal to vctrl's, so the strobe kick is common mode} 200 200 0 0 0.2 0.2 {}
C {capa.sym} 200 340 0 0 {name=C1 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 200 310 0 0 {name=l77 lab=sc}
C {lab_pin.sym} 200 370 0 0 {name=l78 lab=vss}
C {capa.sym} 260 340 0 0 {name=C2 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 260 310 0 0 {name=l79 lab=xp}
C {lab_pin.sym} 260 370 0 0 {name=l80 lab=vss}
C {capa.sym} 320 340 0 0 {name=C3 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 320 310 0 0 {name=l81 lab=xn}
C {lab_pin.sym} 320 370 0 0 {name=l82 lab=vss}
C {capa.sym} 380 340 0 0 {name=C4 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 380 310 0 0 {name=l83 lab=ap}
C {lab_pin.sym} 380 370 0 0 {name=l84 lab=vss}
C {capa.sym} 440 340 0 0 {name=C5 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 440 310 0 0 {name=l85 lab=an}
C {lab_pin.sym} 440 370 0 0 {name=l86 lab=vss}
C {capa.sym} 500 340 0 0 {name=C6 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 500 310 0 0 {name=l87 lab=out}
C {lab_pin.sym} 500 370 0 0 {name=l88 lab=vss}
C {capa.sym} 560 340 0 0 {name=C7 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 560 310 0 0 {name=l89 lab=outb}
C {lab_pin.sym} 560 370 0 0 {name=l90 lab=vss}
C {capa.sym} 620 340 0 0 {name=C8 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 620 310 0 0 {name=l91 lab=m1}
C {lab_pin.sym} 620 370 0 0 {name=l92 lab=vss}
C {capa.sym} 680 340 0 0 {name=C9 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} 680 310 0 0 {name=l93 lab=m2}
C {lab_pin.sym} 680 370 0 0 {name=l94 lab=vss}
C {capa.sym} 200 480 0 0 {name=C10 m=1 value="\{450f*kc\}"}
C {lab_pin.sym} 200 450 0 0 {name=l95 lab=inn}
C {lab_pin.sym} 200 510 0 0 {name=l96 lab=vss}

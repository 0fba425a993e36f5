v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cp: charge pump} -1100 -1020 0 0 0.3 0.3 {}
T {Both sources always run. With no pulse their currents meet at vd, and an amplifier that holds vd at out trims the down
source, so up and down match on the pumping devices themselves. preset drives out from a buffer whose output stage runs
only while preset is high; its preamplifier runs with en, so that its input's charge does not change at release and kick
vp (vmid). vp feeds two gates, so the regulator's taps carry no preset current.} -1100 -980 0 0 0.2 0.2 {}
C {ipin.sym} -1100 -860 0 0 {name=p1 lab=up}
C {ipin.sym} -1100 -820 0 0 {name=p2 lab=dn}
C {ipin.sym} -1100 -780 0 0 {name=p3 lab=upb}
C {ipin.sym} -1100 -740 0 0 {name=p4 lab=dnb}
C {ipin.sym} -1100 -700 0 0 {name=p5 lab=en}
C {ipin.sym} -1100 -660 0 0 {name=p6 lab=preset}
C {ipin.sym} -1100 -620 0 0 {name=p7 lab=vp}
C {ipin.sym} -960 -620 0 0 {name=p11 lab=ib}
C {opin.sym} -1100 -580 0 0 {name=p8 lab=out}
C {iopin.sym} -1100 -540 0 0 {name=p9 lab=vdd}
C {iopin.sym} -1100 -500 0 0 {name=p10 lab=vss}
T {bias: ib, sunk by the reference (scref), on N3's diode; icp = 5 ib} -600 -900 0 0 0.2 0.2 {}
T {diode: vr at half of ib, the tails' bias; all mirrors two-gate stacks} -570 -800 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -600 -780 0 0 {name=N1a model=nmos_lvt nfin=4 l=20n sj=0}
C {lab_pin.sym} -580 -810 0 0 {name=l263 lab=vr}
C {lab_pin.sym} -620 -780 0 0 {name=l264 lab=vr}
C {lab_pin.sym} -580 -750 0 0 {name=l265 lab=n1_1}
C {lab_pin.sym} -580 -780 0 0 {name=l266 lab=vss}
C {sym/nlvt.sym} -600 -700 0 0 {name=N1b model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} -580 -730 0 0 {name=l267 lab=n1_1}
C {lab_pin.sym} -620 -700 0 0 {name=l268 lab=vr}
C {lab_pin.sym} -580 -670 0 0 {name=l269 lab=vss}
C {lab_pin.sym} -580 -700 0 0 {name=l270 lab=vss}
T {ib's diode: low impedance at each pump; stack of two as every mirror of it} -570 -600 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 -580 0 0 {name=N3a model=pmos_lvt nfin=10 l=20n sj=0}
C {lab_pin.sym} -580 -610 0 0 {name=l271 lab=ib}
C {lab_pin.sym} -620 -580 0 0 {name=l272 lab=ib}
C {lab_pin.sym} -580 -550 0 0 {name=l273 lab=n3_1}
C {lab_pin.sym} -580 -580 0 0 {name=l274 lab=vdd}
C {sym/plvt.sym} -600 -500 0 0 {name=N3b model=pmos_lvt nfin=10 l=20n}
C {lab_pin.sym} -580 -530 0 0 {name=l275 lab=n3_1}
C {lab_pin.sym} -620 -500 0 0 {name=l276 lab=ib}
C {lab_pin.sym} -580 -470 0 0 {name=l277 lab=vdd}
C {lab_pin.sym} -580 -500 0 0 {name=l278 lab=vdd}
T {half of ib into N1} -570 -400 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 -380 0 0 {name=N4a model=pmos_lvt nfin=5 l=20n sj=0}
C {lab_pin.sym} -580 -410 0 0 {name=l279 lab=vr}
C {lab_pin.sym} -620 -380 0 0 {name=l280 lab=ib}
C {lab_pin.sym} -580 -350 0 0 {name=l281 lab=n4_1}
C {lab_pin.sym} -580 -380 0 0 {name=l282 lab=vdd}
C {sym/plvt.sym} -600 -300 0 0 {name=N4b model=pmos_lvt nfin=5 l=20n}
C {lab_pin.sym} -580 -330 0 0 {name=l283 lab=n4_1}
C {lab_pin.sym} -620 -300 0 0 {name=l284 lab=ib}
C {lab_pin.sym} -580 -270 0 0 {name=l285 lab=vdd}
C {lab_pin.sym} -580 -300 0 0 {name=l286 lab=vdd}
T {en low: up source off} -570 -200 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 -180 0 0 {name=N5 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 -210 0 0 {name=l287 lab=ib}
C {lab_pin.sym} -620 -180 0 0 {name=l288 lab=en}
C {lab_pin.sym} -580 -150 0 0 {name=l289 lab=vdd}
C {lab_pin.sym} -580 -180 0 0 {name=l290 lab=vdd}
C {sym/nlvt.sym} -600 -60 0 0 {name=N6 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 -90 0 0 {name=l291 lab=vr}
C {lab_pin.sym} -620 -60 0 0 {name=l292 lab=enb}
C {lab_pin.sym} -580 -30 0 0 {name=l293 lab=vss}
C {lab_pin.sym} -580 -60 0 0 {name=l294 lab=vss}
T {en inverter} -570 40 0 0 0.2 0.2 {}
C {sym/plvt.sym} -600 60 0 0 {name=N7 model=pmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 30 0 0 {name=l295 lab=enb}
C {lab_pin.sym} -620 60 0 0 {name=l296 lab=en}
C {lab_pin.sym} -580 90 0 0 {name=l297 lab=vdd}
C {lab_pin.sym} -580 60 0 0 {name=l298 lab=vdd}
C {sym/nlvt.sym} -600 180 0 0 {name=N8 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -580 150 0 0 {name=l299 lab=enb}
C {lab_pin.sym} -620 180 0 0 {name=l300 lab=en}
C {lab_pin.sym} -580 210 0 0 {name=l301 lab=vss}
C {lab_pin.sym} -580 180 0 0 {name=l302 lab=vss}
T {5x N3, same stack, 1 uA/fin: saturated to 0.17 V} -120 -800 0 0 0.2 0.2 {}
C {sym/plvt.sym} -150 -780 0 0 {name=N9a model=pmos_lvt nfin=50 l=20n sj=0}
C {lab_pin.sym} -130 -810 0 0 {name=l303 lab=xu}
C {lab_pin.sym} -170 -780 0 0 {name=l304 lab=ib}
C {lab_pin.sym} -130 -750 0 0 {name=l305 lab=n9_1}
C {lab_pin.sym} -130 -780 0 0 {name=l306 lab=vdd}
C {sym/plvt.sym} -150 -700 0 0 {name=N9b model=pmos_lvt nfin=50 l=20n}
C {lab_pin.sym} -130 -730 0 0 {name=l307 lab=n9_1}
C {lab_pin.sym} -170 -700 0 0 {name=l308 lab=ib}
C {lab_pin.sym} -130 -670 0 0 {name=l309 lab=vdd}
C {lab_pin.sym} -130 -700 0 0 {name=l310 lab=vdd}
T {24 fins: 30 mV at vhi} -120 -600 0 0 0.2 0.2 {}
C {sym/plvt.sym} -150 -580 0 0 {name=N10 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} -130 -610 0 0 {name=l311 lab=out}
C {lab_pin.sym} -170 -580 0 0 {name=l312 lab=upb}
C {lab_pin.sym} -130 -550 0 0 {name=l313 lab=xu}
C {lab_pin.sym} -130 -580 0 0 {name=l314 lab=vdd}
T {as N10: xu the same either way} -120 -480 0 0 0.2 0.2 {}
C {sym/plvt.sym} -150 -460 0 0 {name=N11 model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} -130 -490 0 0 {name=l315 lab=vd}
C {lab_pin.sym} -170 -460 0 0 {name=l316 lab=up}
C {lab_pin.sym} -130 -430 0 0 {name=l317 lab=xu}
C {lab_pin.sym} -130 -460 0 0 {name=l318 lab=vdd}
T {16 fins: 25 mV at vlo} -120 -360 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -150 -340 0 0 {name=N12 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} -130 -370 0 0 {name=l319 lab=out}
C {lab_pin.sym} -170 -340 0 0 {name=l320 lab=dn}
C {lab_pin.sym} -130 -310 0 0 {name=l321 lab=xd}
C {lab_pin.sym} -130 -340 0 0 {name=l322 lab=vss}
T {as N12} -120 -240 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -150 -220 0 0 {name=N13 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} -130 -250 0 0 {name=l323 lab=vd}
C {lab_pin.sym} -170 -220 0 0 {name=l324 lab=dnb}
C {lab_pin.sym} -130 -190 0 0 {name=l325 lab=xd}
C {lab_pin.sym} -130 -220 0 0 {name=l326 lab=vss}
T {2 uA/fin, stack of two: saturated to 0.17 V} -120 -120 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -150 -100 0 0 {name=N14a model=nmos_lvt nfin=24 l=20n sj=0}
C {lab_pin.sym} -130 -130 0 0 {name=l327 lab=xd}
C {lab_pin.sym} -170 -100 0 0 {name=l328 lab=ngs}
C {lab_pin.sym} -130 -70 0 0 {name=l329 lab=n14_1}
C {lab_pin.sym} -130 -100 0 0 {name=l330 lab=vss}
C {sym/nlvt.sym} -150 -20 0 0 {name=N14b model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} -130 -50 0 0 {name=l331 lab=n14_1}
C {lab_pin.sym} -170 -20 0 0 {name=l332 lab=ngs}
C {lab_pin.sym} -130 10 0 0 {name=l333 lab=vss}
C {lab_pin.sym} -130 -20 0 0 {name=l334 lab=vss}
T {passes ng while en} -120 80 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -150 100 0 0 {name=N15 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -130 70 0 0 {name=l335 lab=ng}
C {lab_pin.sym} -170 100 0 0 {name=l336 lab=en}
C {lab_pin.sym} -130 130 0 0 {name=l337 lab=ngs}
C {lab_pin.sym} -130 100 0 0 {name=l338 lab=vss}
T {en low: N14 off, ng kept on C1} -120 200 0 0 0.2 0.2 {}
C {sym/nlvt.sym} -150 220 0 0 {name=N16 model=nmos_lvt nfin=1 l=20n}
C {lab_pin.sym} -130 190 0 0 {name=l339 lab=ngs}
C {lab_pin.sym} -170 220 0 0 {name=l340 lab=enb}
C {lab_pin.sym} -130 250 0 0 {name=l341 lab=vss}
C {lab_pin.sym} -130 220 0 0 {name=l342 lab=vss}
T {16 fins, stacks of two: gain left at 0.21 V in} 330 -800 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 300 -780 0 0 {name=N17a model=nmos_lvt nfin=16 l=20n sj=0}
C {lab_pin.sym} 320 -810 0 0 {name=l343 lab=ma}
C {lab_pin.sym} 280 -780 0 0 {name=l344 lab=vd}
C {lab_pin.sym} 320 -750 0 0 {name=l345 lab=n17_1}
C {lab_pin.sym} 320 -780 0 0 {name=l346 lab=vss}
C {sym/nlvt.sym} 300 -700 0 0 {name=N17b model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 320 -730 0 0 {name=l347 lab=n17_1}
C {lab_pin.sym} 280 -700 0 0 {name=l348 lab=vd}
C {lab_pin.sym} 320 -670 0 0 {name=l349 lab=at}
C {lab_pin.sym} 320 -700 0 0 {name=l350 lab=vss}
C {sym/nlvt.sym} 300 -580 0 0 {name=N18a model=nmos_lvt nfin=16 l=20n sj=0}
C {lab_pin.sym} 320 -610 0 0 {name=l351 lab=mb}
C {lab_pin.sym} 280 -580 0 0 {name=l352 lab=out}
C {lab_pin.sym} 320 -550 0 0 {name=l353 lab=n18_1}
C {lab_pin.sym} 320 -580 0 0 {name=l354 lab=vss}
C {sym/nlvt.sym} 300 -500 0 0 {name=N18b model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 320 -530 0 0 {name=l355 lab=n18_1}
C {lab_pin.sym} 280 -500 0 0 {name=l356 lab=out}
C {lab_pin.sym} 320 -470 0 0 {name=l357 lab=at}
C {lab_pin.sym} 320 -500 0 0 {name=l358 lab=vss}
T {2.5 uA tail} 330 -400 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 300 -380 0 0 {name=N19a model=nmos_lvt nfin=2 l=20n sj=0}
C {lab_pin.sym} 320 -410 0 0 {name=l359 lab=at}
C {lab_pin.sym} 280 -380 0 0 {name=l360 lab=vr}
C {lab_pin.sym} 320 -350 0 0 {name=l361 lab=n19_1}
C {lab_pin.sym} 320 -380 0 0 {name=l362 lab=vss}
C {sym/nlvt.sym} 300 -300 0 0 {name=N19b model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 320 -330 0 0 {name=l363 lab=n19_1}
C {lab_pin.sym} 280 -300 0 0 {name=l364 lab=vr}
C {lab_pin.sym} 320 -270 0 0 {name=l365 lab=vss}
C {lab_pin.sym} 320 -300 0 0 {name=l366 lab=vss}
T {both drains on diodes; 4 fins, stacks of four for offset} 330 -200 0 0 0.2 0.2 {}
C {sym/plvt.sym} 300 -180 0 0 {name=N20a model=pmos_lvt nfin=4 l=20n sj=0}
C {lab_pin.sym} 320 -210 0 0 {name=l367 lab=ma}
C {lab_pin.sym} 280 -180 0 0 {name=l368 lab=ma}
C {lab_pin.sym} 320 -150 0 0 {name=l369 lab=n20_1}
C {lab_pin.sym} 320 -180 0 0 {name=l370 lab=vdd}
C {sym/plvt.sym} 300 -100 0 0 {name=N20b model=pmos_lvt nfin=4 l=20n sj=0}
C {lab_pin.sym} 320 -130 0 0 {name=l371 lab=n20_1}
C {lab_pin.sym} 280 -100 0 0 {name=l372 lab=ma}
C {lab_pin.sym} 320 -70 0 0 {name=l373 lab=n20_2}
C {lab_pin.sym} 320 -100 0 0 {name=l374 lab=vdd}
C {sym/plvt.sym} 300 -20 0 0 {name=N20c model=pmos_lvt nfin=4 l=20n sj=0}
C {lab_pin.sym} 320 -50 0 0 {name=l375 lab=n20_2}
C {lab_pin.sym} 280 -20 0 0 {name=l376 lab=ma}
C {lab_pin.sym} 320 10 0 0 {name=l377 lab=n20_3}
C {lab_pin.sym} 320 -20 0 0 {name=l378 lab=vdd}
C {sym/plvt.sym} 300 60 0 0 {name=N20d model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 320 30 0 0 {name=l379 lab=n20_3}
C {lab_pin.sym} 280 60 0 0 {name=l380 lab=ma}
C {lab_pin.sym} 320 90 0 0 {name=l381 lab=vdd}
C {lab_pin.sym} 320 60 0 0 {name=l382 lab=vdd}
C {sym/plvt.sym} 300 180 0 0 {name=N21a model=pmos_lvt nfin=4 l=20n sj=0}
C {lab_pin.sym} 320 150 0 0 {name=l383 lab=mb}
C {lab_pin.sym} 280 180 0 0 {name=l384 lab=mb}
C {lab_pin.sym} 320 210 0 0 {name=l385 lab=n21_1}
C {lab_pin.sym} 320 180 0 0 {name=l386 lab=vdd}
C {sym/plvt.sym} 300 260 0 0 {name=N21b model=pmos_lvt nfin=4 l=20n sj=0}
C {lab_pin.sym} 320 230 0 0 {name=l387 lab=n21_1}
C {lab_pin.sym} 280 260 0 0 {name=l388 lab=mb}
C {lab_pin.sym} 320 290 0 0 {name=l389 lab=n21_2}
C {lab_pin.sym} 320 260 0 0 {name=l390 lab=vdd}
C {sym/plvt.sym} 300 340 0 0 {name=N21c model=pmos_lvt nfin=4 l=20n sj=0}
C {lab_pin.sym} 320 310 0 0 {name=l391 lab=n21_2}
C {lab_pin.sym} 280 340 0 0 {name=l392 lab=mb}
C {lab_pin.sym} 320 370 0 0 {name=l393 lab=n21_3}
C {lab_pin.sym} 320 340 0 0 {name=l394 lab=vdd}
C {sym/plvt.sym} 300 420 0 0 {name=N21d model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 320 390 0 0 {name=l395 lab=n21_3}
C {lab_pin.sym} 280 420 0 0 {name=l396 lab=mb}
C {lab_pin.sym} 320 450 0 0 {name=l397 lab=vdd}
C {lab_pin.sym} 320 420 0 0 {name=l398 lab=vdd}
C {sym/plvt.sym} 300 540 0 0 {name=N22a model=pmos_lvt nfin=4 l=20n sj=0}
C {lab_pin.sym} 320 510 0 0 {name=l399 lab=ng}
C {lab_pin.sym} 280 540 0 0 {name=l400 lab=ma}
C {lab_pin.sym} 320 570 0 0 {name=l401 lab=n22_1}
C {lab_pin.sym} 320 540 0 0 {name=l402 lab=vdd}
C {sym/plvt.sym} 300 620 0 0 {name=N22b model=pmos_lvt nfin=4 l=20n sj=0}
C {lab_pin.sym} 320 590 0 0 {name=l403 lab=n22_1}
C {lab_pin.sym} 280 620 0 0 {name=l404 lab=ma}
C {lab_pin.sym} 320 650 0 0 {name=l405 lab=n22_2}
C {lab_pin.sym} 320 620 0 0 {name=l406 lab=vdd}
C {sym/plvt.sym} 300 700 0 0 {name=N22c model=pmos_lvt nfin=4 l=20n sj=0}
C {lab_pin.sym} 320 670 0 0 {name=l407 lab=n22_2}
C {lab_pin.sym} 280 700 0 0 {name=l408 lab=ma}
C {lab_pin.sym} 320 730 0 0 {name=l409 lab=n22_3}
C {lab_pin.sym} 320 700 0 0 {name=l410 lab=vdd}
C {sym/plvt.sym} 300 780 0 0 {name=N22d model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 320 750 0 0 {name=l411 lab=n22_3}
C {lab_pin.sym} 280 780 0 0 {name=l412 lab=ma}
C {lab_pin.sym} 320 810 0 0 {name=l413 lab=vdd}
C {lab_pin.sym} 320 780 0 0 {name=l414 lab=vdd}
C {sym/plvt.sym} 300 900 0 0 {name=N23a model=pmos_lvt nfin=4 l=20n sj=0}
C {lab_pin.sym} 320 870 0 0 {name=l415 lab=mx}
C {lab_pin.sym} 280 900 0 0 {name=l416 lab=mb}
C {lab_pin.sym} 320 930 0 0 {name=l417 lab=n23_1}
C {lab_pin.sym} 320 900 0 0 {name=l418 lab=vdd}
C {sym/plvt.sym} 300 980 0 0 {name=N23b model=pmos_lvt nfin=4 l=20n sj=0}
C {lab_pin.sym} 320 950 0 0 {name=l419 lab=n23_1}
C {lab_pin.sym} 280 980 0 0 {name=l420 lab=mb}
C {lab_pin.sym} 320 1010 0 0 {name=l421 lab=n23_2}
C {lab_pin.sym} 320 980 0 0 {name=l422 lab=vdd}
C {sym/plvt.sym} 300 1060 0 0 {name=N23c model=pmos_lvt nfin=4 l=20n sj=0}
C {lab_pin.sym} 320 1030 0 0 {name=l423 lab=n23_2}
C {lab_pin.sym} 280 1060 0 0 {name=l424 lab=mb}
C {lab_pin.sym} 320 1090 0 0 {name=l425 lab=n23_3}
C {lab_pin.sym} 320 1060 0 0 {name=l426 lab=vdd}
C {sym/plvt.sym} 300 1140 0 0 {name=N23d model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 320 1110 0 0 {name=l427 lab=n23_3}
C {lab_pin.sym} 280 1140 0 0 {name=l428 lab=mb}
C {lab_pin.sym} 320 1170 0 0 {name=l429 lab=vdd}
C {lab_pin.sym} 320 1140 0 0 {name=l430 lab=vdd}
C {sym/nlvt.sym} 300 1260 0 0 {name=N24a model=nmos_lvt nfin=4 l=20n sj=0}
C {lab_pin.sym} 320 1230 0 0 {name=l431 lab=mx}
C {lab_pin.sym} 280 1260 0 0 {name=l432 lab=mx}
C {lab_pin.sym} 320 1290 0 0 {name=l433 lab=n24_1}
C {lab_pin.sym} 320 1260 0 0 {name=l434 lab=vss}
C {sym/nlvt.sym} 300 1340 0 0 {name=N24b model=nmos_lvt nfin=4 l=20n sj=0}
C {lab_pin.sym} 320 1310 0 0 {name=l435 lab=n24_1}
C {lab_pin.sym} 280 1340 0 0 {name=l436 lab=mx}
C {lab_pin.sym} 320 1370 0 0 {name=l437 lab=n24_2}
C {lab_pin.sym} 320 1340 0 0 {name=l438 lab=vss}
C {sym/nlvt.sym} 300 1420 0 0 {name=N24c model=nmos_lvt nfin=4 l=20n sj=0}
C {lab_pin.sym} 320 1390 0 0 {name=l439 lab=n24_2}
C {lab_pin.sym} 280 1420 0 0 {name=l440 lab=mx}
C {lab_pin.sym} 320 1450 0 0 {name=l441 lab=n24_3}
C {lab_pin.sym} 320 1420 0 0 {name=l442 lab=vss}
C {sym/nlvt.sym} 300 1500 0 0 {name=N24d model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 320 1470 0 0 {name=l443 lab=n24_3}
C {lab_pin.sym} 280 1500 0 0 {name=l444 lab=mx}
C {lab_pin.sym} 320 1530 0 0 {name=l445 lab=vss}
C {lab_pin.sym} 320 1500 0 0 {name=l446 lab=vss}
C {sym/nlvt.sym} 300 1620 0 0 {name=N25a model=nmos_lvt nfin=4 l=20n sj=0}
C {lab_pin.sym} 320 1590 0 0 {name=l447 lab=ng}
C {lab_pin.sym} 280 1620 0 0 {name=l448 lab=mx}
C {lab_pin.sym} 320 1650 0 0 {name=l449 lab=n25_1}
C {lab_pin.sym} 320 1620 0 0 {name=l450 lab=vss}
C {sym/nlvt.sym} 300 1700 0 0 {name=N25b model=nmos_lvt nfin=4 l=20n sj=0}
C {lab_pin.sym} 320 1670 0 0 {name=l451 lab=n25_1}
C {lab_pin.sym} 280 1700 0 0 {name=l452 lab=mx}
C {lab_pin.sym} 320 1730 0 0 {name=l453 lab=n25_2}
C {lab_pin.sym} 320 1700 0 0 {name=l454 lab=vss}
C {sym/nlvt.sym} 300 1780 0 0 {name=N25c model=nmos_lvt nfin=4 l=20n sj=0}
C {lab_pin.sym} 320 1750 0 0 {name=l455 lab=n25_2}
C {lab_pin.sym} 280 1780 0 0 {name=l456 lab=mx}
C {lab_pin.sym} 320 1810 0 0 {name=l457 lab=n25_3}
C {lab_pin.sym} 320 1780 0 0 {name=l458 lab=vss}
C {sym/nlvt.sym} 300 1860 0 0 {name=N25d model=nmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 320 1830 0 0 {name=l459 lab=n25_3}
C {lab_pin.sym} 280 1860 0 0 {name=l460 lab=mx}
C {lab_pin.sym} 320 1890 0 0 {name=l461 lab=vss}
C {lab_pin.sym} 320 1860 0 0 {name=l462 lab=vss}
T {C1: integrator; small kick from one-sided pulses} 330 1960 0 0 0.2 0.2 {}
C {capa.sym} 300 1980 0 0 {name=C1 m=1 value="\{1p*kc\}"}
C {lab_pin.sym} 300 1950 0 0 {name=l463 lab=ng}
C {lab_pin.sym} 300 2010 0 0 {name=l464 lab=vss}
T {C2: holds vd through short pulses} 330 2080 0 0 0.2 0.2 {}
C {capa.sym} 300 2100 0 0 {name=C2 m=1 value="\{30f*kc\}"}
C {lab_pin.sym} 300 2070 0 0 {name=l465 lab=vd}
C {lab_pin.sym} 300 2130 0 0 {name=l466 lab=vss}
T {own bias: its switching stays off vr} 780 -800 0 0 0.2 0.2 {}
C {sym/plvt.sym} 750 -780 0 0 {name=N26a model=pmos_lvt nfin=4 l=20n sj=0}
C {lab_pin.sym} 770 -810 0 0 {name=l467 lab=vq}
C {lab_pin.sym} 730 -780 0 0 {name=l468 lab=ib}
C {lab_pin.sym} 770 -750 0 0 {name=l469 lab=n26_1}
C {lab_pin.sym} 770 -780 0 0 {name=l470 lab=vdd}
C {sym/plvt.sym} 750 -700 0 0 {name=N26b model=pmos_lvt nfin=4 l=20n}
C {lab_pin.sym} 770 -730 0 0 {name=l471 lab=n26_1}
C {lab_pin.sym} 730 -700 0 0 {name=l472 lab=ib}
C {lab_pin.sym} 770 -670 0 0 {name=l473 lab=vdd}
C {lab_pin.sym} 770 -700 0 0 {name=l474 lab=vdd}
T {0.25 uA/fin, as the tails} 780 -600 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 750 -580 0 0 {name=N27a model=nmos_lvt nfin=16 l=20n sj=0}
C {lab_pin.sym} 770 -610 0 0 {name=l475 lab=vq}
C {lab_pin.sym} 730 -580 0 0 {name=l476 lab=vq}
C {lab_pin.sym} 770 -550 0 0 {name=l477 lab=n27_1}
C {lab_pin.sym} 770 -580 0 0 {name=l478 lab=vss}
C {sym/nlvt.sym} 750 -500 0 0 {name=N27b model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 770 -530 0 0 {name=l479 lab=n27_1}
C {lab_pin.sym} 730 -500 0 0 {name=l480 lab=vq}
C {lab_pin.sym} 770 -470 0 0 {name=l481 lab=vss}
C {lab_pin.sym} 770 -500 0 0 {name=l482 lab=vss}
T {on with en, not preset: N30's gate charge stays off vp at release} 780 -400 0 0 0.2 0.2 {}
C {sym/plvt.sym} 750 -380 0 0 {name=N28 model=pmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 770 -410 0 0 {name=l483 lab=kv}
C {lab_pin.sym} 730 -380 0 0 {name=l484 lab=enb}
C {lab_pin.sym} 770 -350 0 0 {name=l485 lab=vdd}
C {lab_pin.sym} 770 -380 0 0 {name=l486 lab=vdd}
T {40 uA, subthreshold: full current at 0.05 V} 780 -280 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 750 -260 0 0 {name=N29a model=nmos_lvt nfin=160 l=20n sj=0}
C {lab_pin.sym} 770 -290 0 0 {name=l487 lab=kt}
C {lab_pin.sym} 730 -260 0 0 {name=l488 lab=vq}
C {lab_pin.sym} 770 -230 0 0 {name=l489 lab=n29_1}
C {lab_pin.sym} 770 -260 0 0 {name=l490 lab=vss}
C {sym/nlvt.sym} 750 -180 0 0 {name=N29b model=nmos_lvt nfin=160 l=20n}
C {lab_pin.sym} 770 -210 0 0 {name=l491 lab=n29_1}
C {lab_pin.sym} 730 -180 0 0 {name=l492 lab=vq}
C {lab_pin.sym} 770 -150 0 0 {name=l493 lab=vss}
C {lab_pin.sym} 770 -180 0 0 {name=l494 lab=vss}
T {256 fins, stacks of two: pair sigma 2 mV by the stated delvtrand; stacks of four kicked vp twice as hard; low vgs at 0.21 V in} 780 -80 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 750 -60 0 0 {name=N30a model=nmos_lvt nfin=256 l=20n sj=0}
C {lab_pin.sym} 770 -90 0 0 {name=l495 lab=ka}
C {lab_pin.sym} 730 -60 0 0 {name=l496 lab=vp}
C {lab_pin.sym} 770 -30 0 0 {name=l497 lab=n30_1}
C {lab_pin.sym} 770 -60 0 0 {name=l498 lab=vss}
C {sym/nlvt.sym} 750 20 0 0 {name=N30b model=nmos_lvt nfin=256 l=20n}
C {lab_pin.sym} 770 -10 0 0 {name=l499 lab=n30_1}
C {lab_pin.sym} 730 20 0 0 {name=l500 lab=vp}
C {lab_pin.sym} 770 50 0 0 {name=l501 lab=kt}
C {lab_pin.sym} 770 20 0 0 {name=l502 lab=vss}
C {sym/nlvt.sym} 750 140 0 0 {name=N31a model=nmos_lvt nfin=256 l=20n sj=0}
C {lab_pin.sym} 770 110 0 0 {name=l503 lab=kb}
C {lab_pin.sym} 730 140 0 0 {name=l504 lab=fb}
C {lab_pin.sym} 770 170 0 0 {name=l505 lab=n31_1}
C {lab_pin.sym} 770 140 0 0 {name=l506 lab=vss}
C {sym/nlvt.sym} 750 220 0 0 {name=N31b model=nmos_lvt nfin=256 l=20n}
C {lab_pin.sym} 770 190 0 0 {name=l507 lab=n31_1}
C {lab_pin.sym} 730 220 0 0 {name=l508 lab=fb}
C {lab_pin.sym} 770 250 0 0 {name=l509 lab=kt}
C {lab_pin.sym} 770 220 0 0 {name=l510 lab=vss}
T {R3: gain about 3 with the clamps; ka 0.36 V at vhi, 105 C (stacks of four below it)} 780 320 0 0 0.2 0.2 {}
C {res.sym} 750 340 0 0 {name=R3 m=1 value="\{10k*kr\}"}
C {lab_pin.sym} 750 310 0 0 {name=l511 lab=kv}
C {lab_pin.sym} 750 370 0 0 {name=l512 lab=ka}
C {res.sym} 750 460 0 0 {name=R4 m=1 value="\{10k*kr\}"}
C {lab_pin.sym} 750 430 0 0 {name=l513 lab=kv}
C {lab_pin.sym} 750 490 0 0 {name=l514 lab=kb}
T {clamps: ka, kb stay above 0.3 V if the tail runs high} 780 560 0 0 0.2 0.2 {}
C {sym/plvt.sym} 750 580 0 0 {name=N48a model=pmos_lvt nfin=2 l=20n sj=0}
C {lab_pin.sym} 770 550 0 0 {name=l515 lab=ka}
C {lab_pin.sym} 730 580 0 0 {name=l516 lab=ka}
C {lab_pin.sym} 770 610 0 0 {name=l517 lab=n48_1}
C {lab_pin.sym} 770 580 0 0 {name=l518 lab=vdd}
C {sym/plvt.sym} 750 660 0 0 {name=N48b model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 770 630 0 0 {name=l519 lab=n48_1}
C {lab_pin.sym} 730 660 0 0 {name=l520 lab=ka}
C {lab_pin.sym} 770 690 0 0 {name=l521 lab=kv}
C {lab_pin.sym} 770 660 0 0 {name=l522 lab=vdd}
C {sym/plvt.sym} 750 780 0 0 {name=N49a model=pmos_lvt nfin=2 l=20n sj=0}
C {lab_pin.sym} 770 750 0 0 {name=l523 lab=kb}
C {lab_pin.sym} 730 780 0 0 {name=l524 lab=kb}
C {lab_pin.sym} 770 810 0 0 {name=l525 lab=n49_1}
C {lab_pin.sym} 770 780 0 0 {name=l526 lab=vdd}
C {sym/plvt.sym} 750 860 0 0 {name=N49b model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 770 830 0 0 {name=l527 lab=n49_1}
C {lab_pin.sym} 730 860 0 0 {name=l528 lab=kb}
C {lab_pin.sym} 770 890 0 0 {name=l529 lab=kv}
C {lab_pin.sym} 770 860 0 0 {name=l530 lab=vdd}
T {on with preset} 1230 -800 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 1200 -780 0 0 {name=N32 model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1220 -810 0 0 {name=l531 lab=qs}
C {lab_pin.sym} 1180 -780 0 0 {name=l532 lab=preset}
C {lab_pin.sym} 1220 -750 0 0 {name=l533 lab=vss}
C {lab_pin.sym} 1220 -780 0 0 {name=l534 lab=vss}
T {40 uA, as N29} 1230 -680 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 1200 -660 0 0 {name=N33a model=nmos_lvt nfin=160 l=20n sj=0}
C {lab_pin.sym} 1220 -690 0 0 {name=l535 lab=qt}
C {lab_pin.sym} 1180 -660 0 0 {name=l536 lab=vq}
C {lab_pin.sym} 1220 -630 0 0 {name=l537 lab=n33_1}
C {lab_pin.sym} 1220 -660 0 0 {name=l538 lab=vss}
C {sym/nlvt.sym} 1200 -580 0 0 {name=N33b model=nmos_lvt nfin=160 l=20n sj=0}
C {lab_pin.sym} 1220 -610 0 0 {name=l539 lab=n33_1}
C {lab_pin.sym} 1180 -580 0 0 {name=l540 lab=vq}
C {lab_pin.sym} 1220 -550 0 0 {name=l541 lab=qs}
C {lab_pin.sym} 1220 -580 0 0 {name=l542 lab=vss}
C {sym/nlvt.sym} 1200 -460 0 0 {name=N34a model=nmos_lvt nfin=16 l=20n sj=0}
C {lab_pin.sym} 1220 -490 0 0 {name=l543 lab=qa}
C {lab_pin.sym} 1180 -460 0 0 {name=l544 lab=kb}
C {lab_pin.sym} 1220 -430 0 0 {name=l545 lab=n34_1}
C {lab_pin.sym} 1220 -460 0 0 {name=l546 lab=vss}
C {sym/nlvt.sym} 1200 -380 0 0 {name=N34b model=nmos_lvt nfin=16 l=20n sj=0}
C {lab_pin.sym} 1220 -410 0 0 {name=l547 lab=n34_1}
C {lab_pin.sym} 1180 -380 0 0 {name=l548 lab=kb}
C {lab_pin.sym} 1220 -350 0 0 {name=l549 lab=n34_2}
C {lab_pin.sym} 1220 -380 0 0 {name=l550 lab=vss}
C {sym/nlvt.sym} 1200 -300 0 0 {name=N34c model=nmos_lvt nfin=16 l=20n sj=0}
C {lab_pin.sym} 1220 -330 0 0 {name=l551 lab=n34_2}
C {lab_pin.sym} 1180 -300 0 0 {name=l552 lab=kb}
C {lab_pin.sym} 1220 -270 0 0 {name=l553 lab=n34_3}
C {lab_pin.sym} 1220 -300 0 0 {name=l554 lab=vss}
C {sym/nlvt.sym} 1200 -220 0 0 {name=N34d model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1220 -250 0 0 {name=l555 lab=n34_3}
C {lab_pin.sym} 1180 -220 0 0 {name=l556 lab=kb}
C {lab_pin.sym} 1220 -190 0 0 {name=l557 lab=qt}
C {lab_pin.sym} 1220 -220 0 0 {name=l558 lab=vss}
C {sym/nlvt.sym} 1200 -100 0 0 {name=N35a model=nmos_lvt nfin=16 l=20n sj=0}
C {lab_pin.sym} 1220 -130 0 0 {name=l559 lab=qb}
C {lab_pin.sym} 1180 -100 0 0 {name=l560 lab=ka}
C {lab_pin.sym} 1220 -70 0 0 {name=l561 lab=n35_1}
C {lab_pin.sym} 1220 -100 0 0 {name=l562 lab=vss}
C {sym/nlvt.sym} 1200 -20 0 0 {name=N35b model=nmos_lvt nfin=16 l=20n sj=0}
C {lab_pin.sym} 1220 -50 0 0 {name=l563 lab=n35_1}
C {lab_pin.sym} 1180 -20 0 0 {name=l564 lab=ka}
C {lab_pin.sym} 1220 10 0 0 {name=l565 lab=n35_2}
C {lab_pin.sym} 1220 -20 0 0 {name=l566 lab=vss}
C {sym/nlvt.sym} 1200 60 0 0 {name=N35c model=nmos_lvt nfin=16 l=20n sj=0}
C {lab_pin.sym} 1220 30 0 0 {name=l567 lab=n35_2}
C {lab_pin.sym} 1180 60 0 0 {name=l568 lab=ka}
C {lab_pin.sym} 1220 90 0 0 {name=l569 lab=n35_3}
C {lab_pin.sym} 1220 60 0 0 {name=l570 lab=vss}
C {sym/nlvt.sym} 1200 140 0 0 {name=N35d model=nmos_lvt nfin=16 l=20n}
C {lab_pin.sym} 1220 110 0 0 {name=l571 lab=n35_3}
C {lab_pin.sym} 1180 140 0 0 {name=l572 lab=ka}
C {lab_pin.sym} 1220 170 0 0 {name=l573 lab=qt}
C {lab_pin.sym} 1220 140 0 0 {name=l574 lab=vss}
T {mirrors: stacks of four for gain: half the preset error of two at vlo and vhi} 1230 240 0 0 0.2 0.2 {}
C {sym/plvt.sym} 1200 260 0 0 {name=N36a model=pmos_lvt nfin=10 l=20n sj=0}
C {lab_pin.sym} 1220 230 0 0 {name=l575 lab=qa}
C {lab_pin.sym} 1180 260 0 0 {name=l576 lab=qa}
C {lab_pin.sym} 1220 290 0 0 {name=l577 lab=n36_1}
C {lab_pin.sym} 1220 260 0 0 {name=l578 lab=vdd}
C {sym/plvt.sym} 1200 340 0 0 {name=N36b model=pmos_lvt nfin=10 l=20n sj=0}
C {lab_pin.sym} 1220 310 0 0 {name=l579 lab=n36_1}
C {lab_pin.sym} 1180 340 0 0 {name=l580 lab=qa}
C {lab_pin.sym} 1220 370 0 0 {name=l581 lab=n36_2}
C {lab_pin.sym} 1220 340 0 0 {name=l582 lab=vdd}
C {sym/plvt.sym} 1200 420 0 0 {name=N36c model=pmos_lvt nfin=10 l=20n sj=0}
C {lab_pin.sym} 1220 390 0 0 {name=l583 lab=n36_2}
C {lab_pin.sym} 1180 420 0 0 {name=l584 lab=qa}
C {lab_pin.sym} 1220 450 0 0 {name=l585 lab=n36_3}
C {lab_pin.sym} 1220 420 0 0 {name=l586 lab=vdd}
C {sym/plvt.sym} 1200 500 0 0 {name=N36d model=pmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 1220 470 0 0 {name=l587 lab=n36_3}
C {lab_pin.sym} 1180 500 0 0 {name=l588 lab=qa}
C {lab_pin.sym} 1220 530 0 0 {name=l589 lab=vdd}
C {lab_pin.sym} 1220 500 0 0 {name=l590 lab=vdd}
C {sym/plvt.sym} 1200 620 0 0 {name=N37a model=pmos_lvt nfin=10 l=20n sj=0}
C {lab_pin.sym} 1220 590 0 0 {name=l591 lab=qb}
C {lab_pin.sym} 1180 620 0 0 {name=l592 lab=qb}
C {lab_pin.sym} 1220 650 0 0 {name=l593 lab=n37_1}
C {lab_pin.sym} 1220 620 0 0 {name=l594 lab=vdd}
C {sym/plvt.sym} 1200 700 0 0 {name=N37b model=pmos_lvt nfin=10 l=20n sj=0}
C {lab_pin.sym} 1220 670 0 0 {name=l595 lab=n37_1}
C {lab_pin.sym} 1180 700 0 0 {name=l596 lab=qb}
C {lab_pin.sym} 1220 730 0 0 {name=l597 lab=n37_2}
C {lab_pin.sym} 1220 700 0 0 {name=l598 lab=vdd}
C {sym/plvt.sym} 1200 780 0 0 {name=N37c model=pmos_lvt nfin=10 l=20n sj=0}
C {lab_pin.sym} 1220 750 0 0 {name=l599 lab=n37_2}
C {lab_pin.sym} 1180 780 0 0 {name=l600 lab=qb}
C {lab_pin.sym} 1220 810 0 0 {name=l601 lab=n37_3}
C {lab_pin.sym} 1220 780 0 0 {name=l602 lab=vdd}
C {sym/plvt.sym} 1200 860 0 0 {name=N37d model=pmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 1220 830 0 0 {name=l603 lab=n37_3}
C {lab_pin.sym} 1180 860 0 0 {name=l604 lab=qb}
C {lab_pin.sym} 1220 890 0 0 {name=l605 lab=vdd}
C {lab_pin.sym} 1220 860 0 0 {name=l606 lab=vdd}
T {2.4x: 48 uA idle, 96 uA slewing; 4x rang with the stacks' poles} 1230 960 0 0 0.2 0.2 {}
C {sym/plvt.sym} 1200 980 0 0 {name=N38a model=pmos_lvt nfin=24 l=20n sj=0}
C {lab_pin.sym} 1220 950 0 0 {name=l607 lab=vb}
C {lab_pin.sym} 1180 980 0 0 {name=l608 lab=qa}
C {lab_pin.sym} 1220 1010 0 0 {name=l609 lab=n38_1}
C {lab_pin.sym} 1220 980 0 0 {name=l610 lab=vdd}
C {sym/plvt.sym} 1200 1060 0 0 {name=N38b model=pmos_lvt nfin=24 l=20n sj=0}
C {lab_pin.sym} 1220 1030 0 0 {name=l611 lab=n38_1}
C {lab_pin.sym} 1180 1060 0 0 {name=l612 lab=qa}
C {lab_pin.sym} 1220 1090 0 0 {name=l613 lab=n38_2}
C {lab_pin.sym} 1220 1060 0 0 {name=l614 lab=vdd}
C {sym/plvt.sym} 1200 1140 0 0 {name=N38c model=pmos_lvt nfin=24 l=20n sj=0}
C {lab_pin.sym} 1220 1110 0 0 {name=l615 lab=n38_2}
C {lab_pin.sym} 1180 1140 0 0 {name=l616 lab=qa}
C {lab_pin.sym} 1220 1170 0 0 {name=l617 lab=n38_3}
C {lab_pin.sym} 1220 1140 0 0 {name=l618 lab=vdd}
C {sym/plvt.sym} 1200 1220 0 0 {name=N38d model=pmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 1220 1190 0 0 {name=l619 lab=n38_3}
C {lab_pin.sym} 1180 1220 0 0 {name=l620 lab=qa}
C {lab_pin.sym} 1220 1250 0 0 {name=l621 lab=vdd}
C {lab_pin.sym} 1220 1220 0 0 {name=l622 lab=vdd}
C {sym/plvt.sym} 1200 1340 0 0 {name=N39a model=pmos_lvt nfin=10 l=20n sj=0}
C {lab_pin.sym} 1220 1310 0 0 {name=l623 lab=qm}
C {lab_pin.sym} 1180 1340 0 0 {name=l624 lab=qb}
C {lab_pin.sym} 1220 1370 0 0 {name=l625 lab=n39_1}
C {lab_pin.sym} 1220 1340 0 0 {name=l626 lab=vdd}
C {sym/plvt.sym} 1200 1420 0 0 {name=N39b model=pmos_lvt nfin=10 l=20n sj=0}
C {lab_pin.sym} 1220 1390 0 0 {name=l627 lab=n39_1}
C {lab_pin.sym} 1180 1420 0 0 {name=l628 lab=qb}
C {lab_pin.sym} 1220 1450 0 0 {name=l629 lab=n39_2}
C {lab_pin.sym} 1220 1420 0 0 {name=l630 lab=vdd}
C {sym/plvt.sym} 1200 1500 0 0 {name=N39c model=pmos_lvt nfin=10 l=20n sj=0}
C {lab_pin.sym} 1220 1470 0 0 {name=l631 lab=n39_2}
C {lab_pin.sym} 1180 1500 0 0 {name=l632 lab=qb}
C {lab_pin.sym} 1220 1530 0 0 {name=l633 lab=n39_3}
C {lab_pin.sym} 1220 1500 0 0 {name=l634 lab=vdd}
C {sym/plvt.sym} 1200 1580 0 0 {name=N39d model=pmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 1220 1550 0 0 {name=l635 lab=n39_3}
C {lab_pin.sym} 1180 1580 0 0 {name=l636 lab=qb}
C {lab_pin.sym} 1220 1610 0 0 {name=l637 lab=vdd}
C {lab_pin.sym} 1220 1580 0 0 {name=l638 lab=vdd}
C {sym/nlvt.sym} 1200 1700 0 0 {name=N40a model=nmos_lvt nfin=10 l=20n sj=0}
C {lab_pin.sym} 1220 1670 0 0 {name=l639 lab=qm}
C {lab_pin.sym} 1180 1700 0 0 {name=l640 lab=qm}
C {lab_pin.sym} 1220 1730 0 0 {name=l641 lab=n40_1}
C {lab_pin.sym} 1220 1700 0 0 {name=l642 lab=vss}
C {sym/nlvt.sym} 1200 1780 0 0 {name=N40b model=nmos_lvt nfin=10 l=20n sj=0}
C {lab_pin.sym} 1220 1750 0 0 {name=l643 lab=n40_1}
C {lab_pin.sym} 1180 1780 0 0 {name=l644 lab=qm}
C {lab_pin.sym} 1220 1810 0 0 {name=l645 lab=n40_2}
C {lab_pin.sym} 1220 1780 0 0 {name=l646 lab=vss}
C {sym/nlvt.sym} 1200 1860 0 0 {name=N40c model=nmos_lvt nfin=10 l=20n sj=0}
C {lab_pin.sym} 1220 1830 0 0 {name=l647 lab=n40_2}
C {lab_pin.sym} 1180 1860 0 0 {name=l648 lab=qm}
C {lab_pin.sym} 1220 1890 0 0 {name=l649 lab=n40_3}
C {lab_pin.sym} 1220 1860 0 0 {name=l650 lab=vss}
C {sym/nlvt.sym} 1200 1940 0 0 {name=N40d model=nmos_lvt nfin=10 l=20n}
C {lab_pin.sym} 1220 1910 0 0 {name=l651 lab=n40_3}
C {lab_pin.sym} 1180 1940 0 0 {name=l652 lab=qm}
C {lab_pin.sym} 1220 1970 0 0 {name=l653 lab=vss}
C {lab_pin.sym} 1220 1940 0 0 {name=l654 lab=vss}
T {as N38} 1230 2040 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 1200 2060 0 0 {name=N41a model=nmos_lvt nfin=24 l=20n sj=0}
C {lab_pin.sym} 1220 2030 0 0 {name=l655 lab=vb}
C {lab_pin.sym} 1180 2060 0 0 {name=l656 lab=qm}
C {lab_pin.sym} 1220 2090 0 0 {name=l657 lab=n41_1}
C {lab_pin.sym} 1220 2060 0 0 {name=l658 lab=vss}
C {sym/nlvt.sym} 1200 2140 0 0 {name=N41b model=nmos_lvt nfin=24 l=20n sj=0}
C {lab_pin.sym} 1220 2110 0 0 {name=l659 lab=n41_1}
C {lab_pin.sym} 1180 2140 0 0 {name=l660 lab=qm}
C {lab_pin.sym} 1220 2170 0 0 {name=l661 lab=n41_2}
C {lab_pin.sym} 1220 2140 0 0 {name=l662 lab=vss}
C {sym/nlvt.sym} 1200 2220 0 0 {name=N41c model=nmos_lvt nfin=24 l=20n sj=0}
C {lab_pin.sym} 1220 2190 0 0 {name=l663 lab=n41_2}
C {lab_pin.sym} 1180 2220 0 0 {name=l664 lab=qm}
C {lab_pin.sym} 1220 2250 0 0 {name=l665 lab=n41_3}
C {lab_pin.sym} 1220 2220 0 0 {name=l666 lab=vss}
C {sym/nlvt.sym} 1200 2300 0 0 {name=N41d model=nmos_lvt nfin=24 l=20n}
C {lab_pin.sym} 1220 2270 0 0 {name=l667 lab=n41_3}
C {lab_pin.sym} 1180 2300 0 0 {name=l668 lab=qm}
C {lab_pin.sym} 1220 2330 0 0 {name=l669 lab=vss}
C {lab_pin.sym} 1220 2300 0 0 {name=l670 lab=vss}
T {equal halves: release charges cancel} 1680 -800 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 1650 -780 0 0 {name=N42 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1670 -810 0 0 {name=l671 lab=out}
C {lab_pin.sym} 1630 -780 0 0 {name=l672 lab=preset}
C {lab_pin.sym} 1670 -750 0 0 {name=l673 lab=vb}
C {lab_pin.sym} 1670 -780 0 0 {name=l674 lab=vss}
C {sym/plvt.sym} 1650 -660 0 0 {name=N43 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1670 -690 0 0 {name=l675 lab=out}
C {lab_pin.sym} 1630 -660 0 0 {name=l676 lab=presetb}
C {lab_pin.sym} 1670 -630 0 0 {name=l677 lab=vb}
C {lab_pin.sym} 1670 -660 0 0 {name=l678 lab=vdd}
T {preset inverter} 1680 -560 0 0 0.2 0.2 {}
C {sym/plvt.sym} 1650 -540 0 0 {name=N44 model=pmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1670 -570 0 0 {name=l679 lab=presetb}
C {lab_pin.sym} 1630 -540 0 0 {name=l680 lab=preset}
C {lab_pin.sym} 1670 -510 0 0 {name=l681 lab=vdd}
C {lab_pin.sym} 1670 -540 0 0 {name=l682 lab=vdd}
C {sym/nlvt.sym} 1650 -420 0 0 {name=N45 model=nmos_lvt nfin=2 l=20n}
C {lab_pin.sym} 1670 -450 0 0 {name=l683 lab=presetb}
C {lab_pin.sym} 1630 -420 0 0 {name=l684 lab=preset}
C {lab_pin.sym} 1670 -390 0 0 {name=l685 lab=vss}
C {lab_pin.sym} 1670 -420 0 0 {name=l686 lab=vss}
T {sense gate: N31's charge stays off out at release; 8 fins against N31's gate} 1680 -320 0 0 0.2 0.2 {}
C {sym/nlvt.sym} 1650 -300 0 0 {name=N46 model=nmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1670 -330 0 0 {name=l687 lab=out}
C {lab_pin.sym} 1630 -300 0 0 {name=l688 lab=preset}
C {lab_pin.sym} 1670 -270 0 0 {name=l689 lab=fb}
C {lab_pin.sym} 1670 -300 0 0 {name=l690 lab=vss}
C {sym/plvt.sym} 1650 -180 0 0 {name=N47 model=pmos_lvt nfin=8 l=20n}
C {lab_pin.sym} 1670 -210 0 0 {name=l691 lab=out}
C {lab_pin.sym} 1630 -180 0 0 {name=l692 lab=presetb}
C {lab_pin.sym} 1670 -150 0 0 {name=l693 lab=fb}
C {lab_pin.sym} 1670 -180 0 0 {name=l694 lab=vdd}
T {up and down paths, steered} -150 -900 0 0 0.2 0.2 {}
T {matching amplifier: vd against out, output ng} 300 -900 0 0 0.2 0.2 {}
T {preset buffer: preamplifier, on with en} 750 -900 0 0 0.2 0.2 {}
T {preset buffer: symmetrical stage into out} 1200 -900 0 0 0.2 0.2 {}
T {preset gate} 1650 -900 0 0 0.2 0.2 {}
T {wire loads, one unit a net} -1100 2620 0 0 0.2 0.2 {}
C {capa.sym} -1100 2720 0 0 {name=C3 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -1100 2690 0 0 {name=l209 lab=out}
C {lab_pin.sym} -1100 2750 0 0 {name=l210 lab=vss}
C {capa.sym} -940 2720 0 0 {name=C5 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -940 2690 0 0 {name=l213 lab=vr}
C {lab_pin.sym} -940 2750 0 0 {name=l214 lab=vss}
C {capa.sym} -860 2720 0 0 {name=C6 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -860 2690 0 0 {name=l215 lab=ib}
C {lab_pin.sym} -860 2750 0 0 {name=l216 lab=vss}
C {capa.sym} -780 2720 0 0 {name=C7 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -780 2690 0 0 {name=l217 lab=enb}
C {lab_pin.sym} -780 2750 0 0 {name=l218 lab=vss}
C {capa.sym} -700 2720 0 0 {name=C8 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -700 2690 0 0 {name=l219 lab=xu}
C {lab_pin.sym} -700 2750 0 0 {name=l220 lab=vss}
C {capa.sym} -620 2720 0 0 {name=C9 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -620 2690 0 0 {name=l221 lab=vd}
C {lab_pin.sym} -620 2750 0 0 {name=l222 lab=vss}
C {capa.sym} -540 2720 0 0 {name=C10 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -540 2690 0 0 {name=l223 lab=xd}
C {lab_pin.sym} -540 2750 0 0 {name=l224 lab=vss}
C {capa.sym} -460 2720 0 0 {name=C11 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -460 2690 0 0 {name=l225 lab=ngs}
C {lab_pin.sym} -460 2750 0 0 {name=l226 lab=vss}
C {capa.sym} -380 2720 0 0 {name=C12 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -380 2690 0 0 {name=l227 lab=ng}
C {lab_pin.sym} -380 2750 0 0 {name=l228 lab=vss}
C {capa.sym} -300 2720 0 0 {name=C13 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -300 2690 0 0 {name=l229 lab=ma}
C {lab_pin.sym} -300 2750 0 0 {name=l230 lab=vss}
C {capa.sym} -220 2720 0 0 {name=C14 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -220 2690 0 0 {name=l231 lab=mb}
C {lab_pin.sym} -220 2750 0 0 {name=l232 lab=vss}
C {capa.sym} -140 2720 0 0 {name=C15 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -140 2690 0 0 {name=l233 lab=at}
C {lab_pin.sym} -140 2750 0 0 {name=l234 lab=vss}
C {capa.sym} -1100 2840 0 0 {name=C16 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -1100 2810 0 0 {name=l235 lab=mx}
C {lab_pin.sym} -1100 2870 0 0 {name=l236 lab=vss}
C {capa.sym} -1020 2840 0 0 {name=C17 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -1020 2810 0 0 {name=l237 lab=vq}
C {lab_pin.sym} -1020 2870 0 0 {name=l238 lab=vss}
C {capa.sym} -940 2840 0 0 {name=C18 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -940 2810 0 0 {name=l239 lab=kv}
C {lab_pin.sym} -940 2870 0 0 {name=l240 lab=vss}
C {capa.sym} -860 2840 0 0 {name=C19 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -860 2810 0 0 {name=l241 lab=kt}
C {lab_pin.sym} -860 2870 0 0 {name=l242 lab=vss}
C {capa.sym} -780 2840 0 0 {name=C20 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -780 2810 0 0 {name=l243 lab=ka}
C {lab_pin.sym} -780 2870 0 0 {name=l244 lab=vss}
C {capa.sym} -700 2840 0 0 {name=C21 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -700 2810 0 0 {name=l245 lab=kb}
C {lab_pin.sym} -700 2870 0 0 {name=l246 lab=vss}
C {capa.sym} -620 2840 0 0 {name=C22 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -620 2810 0 0 {name=l247 lab=qs}
C {lab_pin.sym} -620 2870 0 0 {name=l248 lab=vss}
C {capa.sym} -540 2840 0 0 {name=C23 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -540 2810 0 0 {name=l249 lab=qt}
C {lab_pin.sym} -540 2870 0 0 {name=l250 lab=vss}
C {capa.sym} -460 2840 0 0 {name=C24 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -460 2810 0 0 {name=l251 lab=qa}
C {lab_pin.sym} -460 2870 0 0 {name=l252 lab=vss}
C {capa.sym} -380 2840 0 0 {name=C25 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -380 2810 0 0 {name=l253 lab=qb}
C {lab_pin.sym} -380 2870 0 0 {name=l254 lab=vss}
C {capa.sym} -300 2840 0 0 {name=C26 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -300 2810 0 0 {name=l255 lab=qm}
C {lab_pin.sym} -300 2870 0 0 {name=l256 lab=vss}
C {capa.sym} -220 2840 0 0 {name=C27 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -220 2810 0 0 {name=l257 lab=vb}
C {lab_pin.sym} -220 2870 0 0 {name=l258 lab=vss}
C {capa.sym} -140 2840 0 0 {name=C28 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -140 2810 0 0 {name=l259 lab=presetb}
C {lab_pin.sym} -140 2870 0 0 {name=l260 lab=vss}
C {capa.sym} -1100 2960 0 0 {name=C29 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -1100 2930 0 0 {name=l261 lab=fb}
C {lab_pin.sym} -1100 2990 0 0 {name=l262 lab=vss}
C {capa.sym} -1100 3080 0 0 {name=C30 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -1100 3050 0 0 {name=l695 lab=n1_1}
C {lab_pin.sym} -1100 3110 0 0 {name=l696 lab=vss}
C {capa.sym} -1020 3080 0 0 {name=C31 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -1020 3050 0 0 {name=l697 lab=n3_1}
C {lab_pin.sym} -1020 3110 0 0 {name=l698 lab=vss}
C {capa.sym} -940 3080 0 0 {name=C32 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -940 3050 0 0 {name=l699 lab=n4_1}
C {lab_pin.sym} -940 3110 0 0 {name=l700 lab=vss}
C {capa.sym} -860 3080 0 0 {name=C33 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -860 3050 0 0 {name=l701 lab=n9_1}
C {lab_pin.sym} -860 3110 0 0 {name=l702 lab=vss}
C {capa.sym} -780 3080 0 0 {name=C34 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -780 3050 0 0 {name=l703 lab=n14_1}
C {lab_pin.sym} -780 3110 0 0 {name=l704 lab=vss}
C {capa.sym} -700 3080 0 0 {name=C35 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -700 3050 0 0 {name=l705 lab=n17_1}
C {lab_pin.sym} -700 3110 0 0 {name=l706 lab=vss}
C {capa.sym} -620 3080 0 0 {name=C36 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -620 3050 0 0 {name=l707 lab=n18_1}
C {lab_pin.sym} -620 3110 0 0 {name=l708 lab=vss}
C {capa.sym} -540 3080 0 0 {name=C37 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -540 3050 0 0 {name=l709 lab=n19_1}
C {lab_pin.sym} -540 3110 0 0 {name=l710 lab=vss}
C {capa.sym} -460 3080 0 0 {name=C38 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -460 3050 0 0 {name=l711 lab=n20_1}
C {lab_pin.sym} -460 3110 0 0 {name=l712 lab=vss}
C {capa.sym} -380 3080 0 0 {name=C39 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -380 3050 0 0 {name=l713 lab=n20_2}
C {lab_pin.sym} -380 3110 0 0 {name=l714 lab=vss}
C {capa.sym} -300 3080 0 0 {name=C40 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -300 3050 0 0 {name=l715 lab=n20_3}
C {lab_pin.sym} -300 3110 0 0 {name=l716 lab=vss}
C {capa.sym} -220 3080 0 0 {name=C41 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -220 3050 0 0 {name=l717 lab=n21_1}
C {lab_pin.sym} -220 3110 0 0 {name=l718 lab=vss}
C {capa.sym} -140 3080 0 0 {name=C42 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -140 3050 0 0 {name=l719 lab=n21_2}
C {lab_pin.sym} -140 3110 0 0 {name=l720 lab=vss}
C {capa.sym} -1100 3200 0 0 {name=C43 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -1100 3170 0 0 {name=l721 lab=n21_3}
C {lab_pin.sym} -1100 3230 0 0 {name=l722 lab=vss}
C {capa.sym} -1020 3200 0 0 {name=C44 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -1020 3170 0 0 {name=l723 lab=n22_1}
C {lab_pin.sym} -1020 3230 0 0 {name=l724 lab=vss}
C {capa.sym} -940 3200 0 0 {name=C45 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -940 3170 0 0 {name=l725 lab=n22_2}
C {lab_pin.sym} -940 3230 0 0 {name=l726 lab=vss}
C {capa.sym} -860 3200 0 0 {name=C46 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -860 3170 0 0 {name=l727 lab=n22_3}
C {lab_pin.sym} -860 3230 0 0 {name=l728 lab=vss}
C {capa.sym} -780 3200 0 0 {name=C47 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -780 3170 0 0 {name=l729 lab=n23_1}
C {lab_pin.sym} -780 3230 0 0 {name=l730 lab=vss}
C {capa.sym} -700 3200 0 0 {name=C48 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -700 3170 0 0 {name=l731 lab=n23_2}
C {lab_pin.sym} -700 3230 0 0 {name=l732 lab=vss}
C {capa.sym} -620 3200 0 0 {name=C49 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -620 3170 0 0 {name=l733 lab=n23_3}
C {lab_pin.sym} -620 3230 0 0 {name=l734 lab=vss}
C {capa.sym} -540 3200 0 0 {name=C50 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -540 3170 0 0 {name=l735 lab=n24_1}
C {lab_pin.sym} -540 3230 0 0 {name=l736 lab=vss}
C {capa.sym} -460 3200 0 0 {name=C51 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -460 3170 0 0 {name=l737 lab=n24_2}
C {lab_pin.sym} -460 3230 0 0 {name=l738 lab=vss}
C {capa.sym} -380 3200 0 0 {name=C52 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -380 3170 0 0 {name=l739 lab=n24_3}
C {lab_pin.sym} -380 3230 0 0 {name=l740 lab=vss}
C {capa.sym} -300 3200 0 0 {name=C53 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -300 3170 0 0 {name=l741 lab=n25_1}
C {lab_pin.sym} -300 3230 0 0 {name=l742 lab=vss}
C {capa.sym} -220 3200 0 0 {name=C54 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -220 3170 0 0 {name=l743 lab=n25_2}
C {lab_pin.sym} -220 3230 0 0 {name=l744 lab=vss}
C {capa.sym} -140 3200 0 0 {name=C55 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -140 3170 0 0 {name=l745 lab=n25_3}
C {lab_pin.sym} -140 3230 0 0 {name=l746 lab=vss}
C {capa.sym} -1100 3320 0 0 {name=C56 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -1100 3290 0 0 {name=l747 lab=n26_1}
C {lab_pin.sym} -1100 3350 0 0 {name=l748 lab=vss}
C {capa.sym} -1020 3320 0 0 {name=C57 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -1020 3290 0 0 {name=l749 lab=n27_1}
C {lab_pin.sym} -1020 3350 0 0 {name=l750 lab=vss}
C {capa.sym} -940 3320 0 0 {name=C58 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -940 3290 0 0 {name=l751 lab=n29_1}
C {lab_pin.sym} -940 3350 0 0 {name=l752 lab=vss}
C {capa.sym} -860 3320 0 0 {name=C59 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -860 3290 0 0 {name=l753 lab=n30_1}
C {lab_pin.sym} -860 3350 0 0 {name=l754 lab=vss}
C {capa.sym} -780 3320 0 0 {name=C60 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -780 3290 0 0 {name=l755 lab=n31_1}
C {lab_pin.sym} -780 3350 0 0 {name=l756 lab=vss}
C {capa.sym} -700 3320 0 0 {name=C61 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -700 3290 0 0 {name=l757 lab=n48_1}
C {lab_pin.sym} -700 3350 0 0 {name=l758 lab=vss}
C {capa.sym} -620 3320 0 0 {name=C62 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -620 3290 0 0 {name=l759 lab=n49_1}
C {lab_pin.sym} -620 3350 0 0 {name=l760 lab=vss}
C {capa.sym} -540 3320 0 0 {name=C63 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -540 3290 0 0 {name=l761 lab=n33_1}
C {lab_pin.sym} -540 3350 0 0 {name=l762 lab=vss}
C {capa.sym} -460 3320 0 0 {name=C64 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -460 3290 0 0 {name=l763 lab=n34_1}
C {lab_pin.sym} -460 3350 0 0 {name=l764 lab=vss}
C {capa.sym} -380 3320 0 0 {name=C65 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -380 3290 0 0 {name=l765 lab=n34_2}
C {lab_pin.sym} -380 3350 0 0 {name=l766 lab=vss}
C {capa.sym} -300 3320 0 0 {name=C66 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -300 3290 0 0 {name=l767 lab=n34_3}
C {lab_pin.sym} -300 3350 0 0 {name=l768 lab=vss}
C {capa.sym} -220 3320 0 0 {name=C67 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -220 3290 0 0 {name=l769 lab=n35_1}
C {lab_pin.sym} -220 3350 0 0 {name=l770 lab=vss}
C {capa.sym} -140 3320 0 0 {name=C68 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -140 3290 0 0 {name=l771 lab=n35_2}
C {lab_pin.sym} -140 3350 0 0 {name=l772 lab=vss}
C {capa.sym} -1100 3440 0 0 {name=C69 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -1100 3410 0 0 {name=l773 lab=n35_3}
C {lab_pin.sym} -1100 3470 0 0 {name=l774 lab=vss}
C {capa.sym} -1020 3440 0 0 {name=C70 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -1020 3410 0 0 {name=l775 lab=n36_1}
C {lab_pin.sym} -1020 3470 0 0 {name=l776 lab=vss}
C {capa.sym} -940 3440 0 0 {name=C71 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -940 3410 0 0 {name=l777 lab=n36_2}
C {lab_pin.sym} -940 3470 0 0 {name=l778 lab=vss}
C {capa.sym} -860 3440 0 0 {name=C72 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -860 3410 0 0 {name=l779 lab=n36_3}
C {lab_pin.sym} -860 3470 0 0 {name=l780 lab=vss}
C {capa.sym} -780 3440 0 0 {name=C73 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -780 3410 0 0 {name=l781 lab=n37_1}
C {lab_pin.sym} -780 3470 0 0 {name=l782 lab=vss}
C {capa.sym} -700 3440 0 0 {name=C74 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -700 3410 0 0 {name=l783 lab=n37_2}
C {lab_pin.sym} -700 3470 0 0 {name=l784 lab=vss}
C {capa.sym} -620 3440 0 0 {name=C75 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -620 3410 0 0 {name=l785 lab=n37_3}
C {lab_pin.sym} -620 3470 0 0 {name=l786 lab=vss}
C {capa.sym} -540 3440 0 0 {name=C76 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -540 3410 0 0 {name=l787 lab=n38_1}
C {lab_pin.sym} -540 3470 0 0 {name=l788 lab=vss}
C {capa.sym} -460 3440 0 0 {name=C77 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -460 3410 0 0 {name=l789 lab=n38_2}
C {lab_pin.sym} -460 3470 0 0 {name=l790 lab=vss}
C {capa.sym} -380 3440 0 0 {name=C78 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -380 3410 0 0 {name=l791 lab=n38_3}
C {lab_pin.sym} -380 3470 0 0 {name=l792 lab=vss}
C {capa.sym} -300 3440 0 0 {name=C79 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -300 3410 0 0 {name=l793 lab=n39_1}
C {lab_pin.sym} -300 3470 0 0 {name=l794 lab=vss}
C {capa.sym} -220 3440 0 0 {name=C80 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -220 3410 0 0 {name=l795 lab=n39_2}
C {lab_pin.sym} -220 3470 0 0 {name=l796 lab=vss}
C {capa.sym} -140 3440 0 0 {name=C81 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -140 3410 0 0 {name=l797 lab=n39_3}
C {lab_pin.sym} -140 3470 0 0 {name=l798 lab=vss}
C {capa.sym} -1100 3560 0 0 {name=C82 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -1100 3530 0 0 {name=l799 lab=n40_1}
C {lab_pin.sym} -1100 3590 0 0 {name=l800 lab=vss}
C {capa.sym} -1020 3560 0 0 {name=C83 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -1020 3530 0 0 {name=l801 lab=n40_2}
C {lab_pin.sym} -1020 3590 0 0 {name=l802 lab=vss}
C {capa.sym} -940 3560 0 0 {name=C84 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -940 3530 0 0 {name=l803 lab=n40_3}
C {lab_pin.sym} -940 3590 0 0 {name=l804 lab=vss}
C {capa.sym} -860 3560 0 0 {name=C85 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -860 3530 0 0 {name=l805 lab=n41_1}
C {lab_pin.sym} -860 3590 0 0 {name=l806 lab=vss}
C {capa.sym} -780 3560 0 0 {name=C86 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -780 3530 0 0 {name=l807 lab=n41_2}
C {lab_pin.sym} -780 3590 0 0 {name=l808 lab=vss}
C {capa.sym} -700 3560 0 0 {name=C87 m=1 value="\{0.15f*wire_k*kc\}"}
C {lab_pin.sym} -700 3530 0 0 {name=l809 lab=n41_3}
C {lab_pin.sym} -700 3590 0 0 {name=l810 lab=vss}

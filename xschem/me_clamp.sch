v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {me_clamp: always-on CMOS glue of muster-edge (hand-written xschem schematic), drawn as gates.
pdb = NOT pd (MP1/MN1); cmpb = NOT cmp (MP2/MN2)
preset = NAND(pdb, bg, arm) = pd OR NOT bg OR NOT arm (MP3a-c, MN3a-c): the comparator's latch runs free once the
sequencer sets arm (count 24, once the detector's bias and the low-pass have settled) and stays preset before
relq = rel AND NOT pd AND (cmp OR relq) (MP9a-d, MN9a-d, then MP10/MN10): the release latch. The sequencer sets rel
at a clock where its synchronised cmp reads high, but that copy lags cmp by two to three clocks (0.8 to 1.2 us),
so rel can still land inside a PIE low that began since; relq lets the release through only while cmp is high, or
at cmp's next rise, so a release never cuts a low short (review R6). It falls with rel or pd.
data = NAND(cmpb, pdb, relq) = cmp OR pd OR NOT relq (MP4a-c, MN4a-c): high in power-down and until the release
valid = NOT NAND(relq, bg, pdb) = relq AND bg AND NOT pd (MP5a-c, MN5a-c, then MP6/MN6)
gclk = NOT NAND(clk, pdb, bg) = clk AND NOT pd AND bg (MP7a-c, MN7a-c, then MP8/MN8): clk meets first this gate,
whose output pd (or a low bg) holds high; its pdb nfet sits at the output end of the stack, so in power-down the
running clock moves only the stack's inner nodes (to VSS) and the gate's own charge, nothing from VDD. With bg in
the gate the sequencer sees no clock while it is held in reset (no clock power before bias-good).
rel isolation: rel enters only gates with pdb in the nfet stack and a pdb pfet in parallel, so rel (and arm) from a
sequencer still in reset, or a glitch on them in power-down, cannot pass current or move data and valid.
Sizes: every nfet nfet_01v8 W=0.42 L=0.15 and every pfet pfet_01v8_hvt W=0.42 L=0.15, the minimum: the loads are
a flip-flop's D pin and a few gates (a few fF, ns edges), and the high-Vt pfets are the off devices in power-down
(pd, cmp, vb, gb, relqb high: the five inverters' pfets are the only single off devices), so leakage stays at pA.} -300 -1000 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -520 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 -480 0 0 {name=p3 lab=cmp}
C {devices/iopin.sym} -300 -440 0 0 {name=p4 lab=pd}
C {devices/iopin.sym} -300 -400 0 0 {name=p5 lab=bg}
C {devices/iopin.sym} -300 -380 0 0 {name=p12 lab=arm}
C {devices/iopin.sym} -300 -360 0 0 {name=p6 lab=rel}
C {devices/iopin.sym} -300 -320 0 0 {name=p7 lab=clk}
C {devices/iopin.sym} -300 -280 0 0 {name=p8 lab=preset}
C {devices/iopin.sym} -300 -240 0 0 {name=p9 lab=data}
C {devices/iopin.sym} -300 -200 0 0 {name=p10 lab=valid}
C {devices/iopin.sym} -300 -160 0 0 {name=p11 lab=gclk}
T {MP1, MN1: pd inverter, minimum (drives 4 gate pairs, about 6 fF with wire); hvt pfet is off in power-down.} 100 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 100 -500 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -530 0 1 {name=lMP1s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 -500 0 0 {name=lMP1g sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 120 -470 0 1 {name=lMP1d sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 120 -500 0 1 {name=lMP1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -380 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -410 0 1 {name=lMN1d sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 80 -380 0 0 {name=lMN1g sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 120 -350 0 1 {name=lMN1s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -380 0 1 {name=lMN1b sig_type=std_logic lab=VSS}
T {MP2, MN2: cmp inverter, minimum (one gate pair).} 400 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 -500 0 0 {name=MP2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -530 0 1 {name=lMP2s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -500 0 0 {name=lMP2g sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 420 -470 0 1 {name=lMP2d sig_type=std_logic lab=cmpb}
C {devices/lab_pin.sym} 420 -500 0 1 {name=lMP2b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -380 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -410 0 1 {name=lMN2d sig_type=std_logic lab=cmpb}
C {devices/lab_pin.sym} 380 -380 0 0 {name=lMN2g sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 420 -350 0 1 {name=lMN2s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -380 0 1 {name=lMN2b sig_type=std_logic lab=VSS}
T {MP3a-c, MN3a-c: preset NAND3 (pdb, bg, arm), minimum (drives the comparator's MS1, MS3 and about 50 um of wire).\nMN3c (arm) sits between MN3a (bg) and MN3b (pdb).} 700 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -500 0 0 {name=MP3a W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 1 {name=lMP3as sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 680 -500 0 0 {name=lMP3ag sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 720 -470 0 1 {name=lMP3ad sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 720 -500 0 1 {name=lMP3ab sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 900 -500 0 0 {name=MP3b W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 1 {name=lMP3bs sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 -500 0 0 {name=lMP3bg sig_type=std_logic lab=bg}
C {devices/lab_pin.sym} 920 -470 0 1 {name=lMP3bd sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 920 -500 0 1 {name=lMP3bb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -380 0 0 {name=MN3a W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -410 0 1 {name=lMN3ad sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 680 -380 0 0 {name=lMN3ag sig_type=std_logic lab=bg}
C {devices/lab_pin.sym} 720 -350 0 1 {name=lMN3as sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 720 -380 0 1 {name=lMN3ab sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -260 0 0 {name=MN3b W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -290 0 1 {name=lMN3bd sig_type=std_logic lab=n3c}
C {devices/lab_pin.sym} 680 -260 0 0 {name=lMN3bg sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 720 -230 0 1 {name=lMN3bs sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 -260 0 1 {name=lMN3bb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -500 0 0 {name=MP3c W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -530 0 1 {name=lMP3cs sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -500 0 0 {name=lMP3cg sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 1020 -470 0 1 {name=lMP3cd sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=lMP3cb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 -320 0 0 {name=MN3c W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -350 0 1 {name=lMN3cd sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 880 -320 0 0 {name=lMN3cg sig_type=std_logic lab=arm}
C {devices/lab_pin.sym} 920 -290 0 1 {name=lMN3cs sig_type=std_logic lab=n3c}
C {devices/lab_pin.sym} 920 -320 0 1 {name=lMN3cb sig_type=std_logic lab=VSS}
T {MP4a-c, MN4a-c: data NAND3, minimum (a flip-flop's D pin and the macro's port wire, about 5 fF: ns edges).} 1200 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -500 0 0 {name=MP4a W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=lMP4as sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=lMP4ag sig_type=std_logic lab=cmpb}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=lMP4ad sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=lMP4ab sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 -500 0 0 {name=MP4b W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=lMP4bs sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=lMP4bg sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=lMP4bd sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=lMP4bb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 -500 0 0 {name=MP4c W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=lMP4cs sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=lMP4cg sig_type=std_logic lab=relq}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=lMP4cd sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=lMP4cb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -380 0 0 {name=MN4a W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -410 0 1 {name=lMN4ad sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 1180 -380 0 0 {name=lMN4ag sig_type=std_logic lab=cmpb}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=lMN4as sig_type=std_logic lab=n4a}
C {devices/lab_pin.sym} 1220 -380 0 1 {name=lMN4ab sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -260 0 0 {name=MN4b W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -290 0 1 {name=lMN4bd sig_type=std_logic lab=n4a}
C {devices/lab_pin.sym} 1180 -260 0 0 {name=lMN4bg sig_type=std_logic lab=relq}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=lMN4bs sig_type=std_logic lab=n4b}
C {devices/lab_pin.sym} 1220 -260 0 1 {name=lMN4bb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -140 0 0 {name=MN4c W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=lMN4cd sig_type=std_logic lab=n4b}
C {devices/lab_pin.sym} 1180 -140 0 0 {name=lMN4cg sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1220 -110 0 1 {name=lMN4cs sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 -140 0 1 {name=lMN4cb sig_type=std_logic lab=VSS}
T {MP5a-c, MN5a-c: valid NAND3 (rel, bg, pdb), minimum; MP6, MN6: its inverter, minimum (a flip-flop's D pin).} 1900 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 -500 0 0 {name=MP5a W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -530 0 1 {name=lMP5as sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 -500 0 0 {name=lMP5ag sig_type=std_logic lab=relq}
C {devices/lab_pin.sym} 1920 -470 0 1 {name=lMP5ad sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1920 -500 0 1 {name=lMP5ab sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2100 -500 0 0 {name=MP5b W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 -530 0 1 {name=lMP5bs sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=lMP5bg sig_type=std_logic lab=bg}
C {devices/lab_pin.sym} 2120 -470 0 1 {name=lMP5bd sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2120 -500 0 1 {name=lMP5bb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2300 -500 0 0 {name=MP5c W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -530 0 1 {name=lMP5cs sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2280 -500 0 0 {name=lMP5cg sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2320 -470 0 1 {name=lMP5cd sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2320 -500 0 1 {name=lMP5cb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -380 0 0 {name=MN5a W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -410 0 1 {name=lMN5ad sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 1880 -380 0 0 {name=lMN5ag sig_type=std_logic lab=bg}
C {devices/lab_pin.sym} 1920 -350 0 1 {name=lMN5as sig_type=std_logic lab=n5a}
C {devices/lab_pin.sym} 1920 -380 0 1 {name=lMN5ab sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -260 0 0 {name=MN5b W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -290 0 1 {name=lMN5bd sig_type=std_logic lab=n5a}
C {devices/lab_pin.sym} 1880 -260 0 0 {name=lMN5bg sig_type=std_logic lab=relq}
C {devices/lab_pin.sym} 1920 -230 0 1 {name=lMN5bs sig_type=std_logic lab=n5b}
C {devices/lab_pin.sym} 1920 -260 0 1 {name=lMN5bb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -140 0 0 {name=MN5c W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -170 0 1 {name=lMN5cd sig_type=std_logic lab=n5b}
C {devices/lab_pin.sym} 1880 -140 0 0 {name=lMN5cg sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 1920 -110 0 1 {name=lMN5cs sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -140 0 1 {name=lMN5cb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 -500 0 0 {name=MP6 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 -530 0 1 {name=lMP6s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2480 -500 0 0 {name=lMP6g sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2520 -470 0 1 {name=lMP6d sig_type=std_logic lab=valid}
C {devices/lab_pin.sym} 2520 -500 0 1 {name=lMP6b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -380 0 0 {name=MN6 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 -410 0 1 {name=lMN6d sig_type=std_logic lab=valid}
C {devices/lab_pin.sym} 2480 -380 0 0 {name=lMN6g sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 2520 -350 0 1 {name=lMN6s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2520 -380 0 1 {name=lMN6b sig_type=std_logic lab=VSS}
T {MP7a-c, MN7a-c: clock gate NAND3 (clk, pdb, bg), minimum; MN7a (pdb) at the output end of the stack, MN7c (bg)
next, MN7b (clk) at VSS: in power-down and until bias-good no clock edge passes, so the sequencer's flip-flops
are not clocked while held in reset (no clock power before bg, and a reset released together with the clock's start). MP8, MN8: its inverter to gclk, minimum (the sequencer's clock tree input and 50 um of wire).} 2800 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2800 -500 0 0 {name=MP7a W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2820 -530 0 1 {name=lMP7as sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2780 -500 0 0 {name=lMP7ag sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2820 -470 0 1 {name=lMP7ad sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 2820 -500 0 1 {name=lMP7ab sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 -500 0 0 {name=MP7b W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -530 0 1 {name=lMP7bs sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2980 -500 0 0 {name=lMP7bg sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 3020 -470 0 1 {name=lMP7bd sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 3020 -500 0 1 {name=lMP7bb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -380 0 0 {name=MN7a W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -410 0 1 {name=lMN7ad sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 2780 -380 0 0 {name=lMN7ag sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 2820 -350 0 1 {name=lMN7as sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 2820 -380 0 1 {name=lMN7ab sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -260 0 0 {name=MN7b W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -290 0 1 {name=lMN7bd sig_type=std_logic lab=n7b}
C {devices/lab_pin.sym} 2780 -260 0 0 {name=lMN7bg sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2820 -230 0 1 {name=lMN7bs sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2820 -260 0 1 {name=lMN7bb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 -620 0 0 {name=MP7c W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3020 -650 0 1 {name=lMP7cs sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2980 -620 0 0 {name=lMP7cg sig_type=std_logic lab=bg}
C {devices/lab_pin.sym} 3020 -590 0 1 {name=lMP7cd sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 3020 -620 0 1 {name=lMP7cb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -260 0 0 {name=MN7c W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -290 0 1 {name=lMN7cd sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 2980 -260 0 0 {name=lMN7cg sig_type=std_logic lab=bg}
C {devices/lab_pin.sym} 3020 -230 0 1 {name=lMN7cs sig_type=std_logic lab=n7b}
C {devices/lab_pin.sym} 3020 -260 0 1 {name=lMN7cb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3200 -500 0 0 {name=MP8 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3220 -530 0 1 {name=lMP8s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3180 -500 0 0 {name=lMP8g sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 3220 -470 0 1 {name=lMP8d sig_type=std_logic lab=gclk}
C {devices/lab_pin.sym} 3220 -500 0 1 {name=lMP8b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3200 -380 0 0 {name=MN8 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3220 -410 0 1 {name=lMN8d sig_type=std_logic lab=gclk}
C {devices/lab_pin.sym} 3180 -380 0 0 {name=lMN8g sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 3220 -350 0 1 {name=lMN8s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3220 -380 0 1 {name=lMN8b sig_type=std_logic lab=VSS}
T {MP9a-d, MN9a-d: release latch OAI, relqb = NOT(pdb AND rel AND (cmp OR relq)), minimum (drives one inverter);
MN9a (rel) at the output end, MN9b (pdb) below it, MN9c (cmp) and MN9d (relq) in parallel at VSS. pdb in both
networks keeps rel isolated in power-down. MP10, MN10: its inverter to relq, minimum (the data and valid gates,
about 20 um of wire).} 3600 -760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3600 -500 0 0 {name=MP9a W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3620 -530 0 1 {name=lMP9as sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3580 -500 0 0 {name=lMP9ag sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 3620 -470 0 1 {name=lMP9ad sig_type=std_logic lab=relqb}
C {devices/lab_pin.sym} 3620 -500 0 1 {name=lMP9ab sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3800 -500 0 0 {name=MP9b W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3820 -530 0 1 {name=lMP9bs sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3780 -500 0 0 {name=lMP9bg sig_type=std_logic lab=rel}
C {devices/lab_pin.sym} 3820 -470 0 1 {name=lMP9bd sig_type=std_logic lab=relqb}
C {devices/lab_pin.sym} 3820 -500 0 1 {name=lMP9bb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4000 -620 0 0 {name=MP9c W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 -650 0 1 {name=lMP9cs sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3980 -620 0 0 {name=lMP9cg sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 4020 -590 0 1 {name=lMP9cd sig_type=std_logic lab=p9}
C {devices/lab_pin.sym} 4020 -620 0 1 {name=lMP9cb sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4000 -500 0 0 {name=MP9d W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4020 -530 0 1 {name=lMP9ds sig_type=std_logic lab=p9}
C {devices/lab_pin.sym} 3980 -500 0 0 {name=lMP9dg sig_type=std_logic lab=relq}
C {devices/lab_pin.sym} 4020 -470 0 1 {name=lMP9dd sig_type=std_logic lab=relqb}
C {devices/lab_pin.sym} 4020 -500 0 1 {name=lMP9db sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -380 0 0 {name=MN9a W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -410 0 1 {name=lMN9ad sig_type=std_logic lab=relqb}
C {devices/lab_pin.sym} 3580 -380 0 0 {name=lMN9ag sig_type=std_logic lab=rel}
C {devices/lab_pin.sym} 3620 -350 0 1 {name=lMN9as sig_type=std_logic lab=n9a}
C {devices/lab_pin.sym} 3620 -380 0 1 {name=lMN9ab sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -260 0 0 {name=MN9b W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3620 -290 0 1 {name=lMN9bd sig_type=std_logic lab=n9a}
C {devices/lab_pin.sym} 3580 -260 0 0 {name=lMN9bg sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 3620 -230 0 1 {name=lMN9bs sig_type=std_logic lab=n9b}
C {devices/lab_pin.sym} 3620 -260 0 1 {name=lMN9bb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -140 0 0 {name=MN9c W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 -170 0 1 {name=lMN9cd sig_type=std_logic lab=n9b}
C {devices/lab_pin.sym} 3780 -140 0 0 {name=lMN9cg sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 3820 -110 0 1 {name=lMN9cs sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3820 -140 0 1 {name=lMN9cb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 -140 0 0 {name=MN9d W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 -170 0 1 {name=lMN9dd sig_type=std_logic lab=n9b}
C {devices/lab_pin.sym} 3980 -140 0 0 {name=lMN9dg sig_type=std_logic lab=relq}
C {devices/lab_pin.sym} 4020 -110 0 1 {name=lMN9ds sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4020 -140 0 1 {name=lMN9db sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4200 -500 0 0 {name=MP10 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4220 -530 0 1 {name=lMP10s sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4180 -500 0 0 {name=lMP10g sig_type=std_logic lab=relqb}
C {devices/lab_pin.sym} 4220 -470 0 1 {name=lMP10d sig_type=std_logic lab=relq}
C {devices/lab_pin.sym} 4220 -500 0 1 {name=lMP10b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -380 0 0 {name=MN10 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4220 -410 0 1 {name=lMN10d sig_type=std_logic lab=relq}
C {devices/lab_pin.sym} 4180 -380 0 0 {name=lMN10g sig_type=std_logic lab=relqb}
C {devices/lab_pin.sym} 4220 -350 0 1 {name=lMN10s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 4220 -380 0 1 {name=lMN10b sig_type=std_logic lab=VSS}
T {Cw1..Cw6: wire estimates (about 0.1 fF/um): pdb runs to five gates across the cell (30 um), cmpb, vb and gb are
local (10 um); data runs to the macro's edge (30 um); relq to the data and valid gates (20 um). preset, cmp, rel, gclk get theirs in the macro netlist.} 100 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 140 0 0 {name=Cw1 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 100 110 0 1 {name=lCw1p sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 100 170 0 1 {name=lCw1m sig_type=std_logic lab=VSS}
C {devices/capa.sym} 240 140 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 240 110 0 1 {name=lCw2p sig_type=std_logic lab=cmpb}
C {devices/lab_pin.sym} 240 170 0 1 {name=lCw2m sig_type=std_logic lab=VSS}
C {devices/capa.sym} 380 140 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 380 110 0 1 {name=lCw3p sig_type=std_logic lab=vb}
C {devices/lab_pin.sym} 380 170 0 1 {name=lCw3m sig_type=std_logic lab=VSS}
C {devices/capa.sym} 520 140 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 520 110 0 1 {name=lCw4p sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 520 170 0 1 {name=lCw4m sig_type=std_logic lab=VSS}
C {devices/capa.sym} 660 140 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 660 110 0 1 {name=lCw5p sig_type=std_logic lab=data}
C {devices/lab_pin.sym} 660 170 0 1 {name=lCw5m sig_type=std_logic lab=VSS}
C {devices/capa.sym} 800 140 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 800 110 0 1 {name=lCw6p sig_type=std_logic lab=relq}
C {devices/lab_pin.sym} 800 170 0 1 {name=lCw6m sig_type=std_logic lab=VSS}

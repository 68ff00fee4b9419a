* step.sp  ideal step on the NMOS gate line, switch open and closed

Vss        vss         0 0
Vclose     close       0 0

* Cascode gate near the block's. The mirror devices keep 0.15 V against a
* vdsat of 0.07 V.
Vcascode   cascode_n   0 0.74

* Reference node, stepped in 1 ps to the diode's voltage set below
Vreference reference_n 0 dc 0 ac 1 pwl(0 0 1p 0)

* Gate line as in build/lombias/lombias.spice
XFilterN1 filter_n1 reference_n vss sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XFilterN2 filter_n2 filter_n1 vss sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XFilterN3 filter_n3 filter_n2 vss sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XFilterN4 filter_n4 filter_n3 vss sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XFilterN5 filter_n5 filter_n4 vss sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XFilterN6 filter_n6 filter_n5 vss sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XFilterN7 filter_n7 filter_n6 vss sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XFilterN8 filter_n8 filter_n7 vss sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XFilterN9 filter_n9 filter_n8 vss sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XFilterN10 filter_n10 filter_n9 vss sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XFilterN11 filter_n11 filter_n10 vss sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XFilterN12 filter_n12 filter_n11 vss sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XFilterN13 filter_n13 filter_n12 vss sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XFilterN14 filter_n14 filter_n13 vss sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XFilterN15 filter_n15 filter_n14 vss sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XFilterN16 line_n filter_n15 vss sky130_fd_pr__res_xhigh_po_0p35 L=100 mult=1 m=1
XCapacitorN vss line_n vss vss sky130_fd_pr__nfet_01v8_lvt L=10 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=8 m=8
XSwitchN reference_n close line_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1

* Sinks held at 0.9 V
Vhold      hold          0    0.9
Vsink1     sink1         hold 0
Vsink2     sink2         hold 0
Vsink3     sink3         hold 0
Vsink4     sink4         hold 0
Hsink1     current_sink1 0    Vsink1 -1
XSinks line_n cascode_n sink1 vss line_n cascode_n sink2 vss line_n cascode_n sink3 vss line_n cascode_n sink4 vss vss
+ cascode_nfet_row

* Reference diode at 10 uA. The output primitive has the twelve diode
* devices of cascode_nfet_reference and their cascodes, so with its gate on
* its output it stands in for them.
Idiode     vss   diode 10u
Xdiode     diode cascode_n diode vss vss cascode_nfet_output

* cascode_nfet_row, emitted by the lombias primitive library from its options
.subckt cascode_nfet_row gate_1 cascode_1 output_1_1 source_1 gate_2 cascode_2 output_1_2 source_2 gate_3 cascode_3 output_1_3 source_3 gate_4 cascode_4 output_1_4 source_4 body
X1 gate_1 cascode_1 output_1_1 source_1 body cascode_nfet_output
X2 gate_2 cascode_2 output_1_2 source_2 body cascode_nfet_output
X3 gate_3 cascode_3 output_1_3 source_3 body cascode_nfet_output
X4 gate_4 cascode_4 output_1_4 source_4 body cascode_nfet_output
.ends cascode_nfet_row

* cascode_nfet_output, emitted by the lombias primitive library from its options
.subckt cascode_nfet_output gate cascode output_1 source body
XM1_1 middle_1_1 gate source body sky130_fd_pr__nfet_01v8 w=5.000 l=2.500
XC1_1 output_1 cascode middle_1_1 body sky130_fd_pr__nfet_01v8 w=5.000 l=0.500
XM1_2 middle_1_2 gate source body sky130_fd_pr__nfet_01v8 w=5.000 l=2.500
XC1_2 output_1 cascode middle_1_2 body sky130_fd_pr__nfet_01v8 w=5.000 l=0.500
XM1_3 middle_1_3 gate source body sky130_fd_pr__nfet_01v8 w=5.000 l=2.500
XC1_3 output_1 cascode middle_1_3 body sky130_fd_pr__nfet_01v8 w=5.000 l=0.500
XM1_4 middle_1_4 gate source body sky130_fd_pr__nfet_01v8 w=5.000 l=2.500
XC1_4 output_1 cascode middle_1_4 body sky130_fd_pr__nfet_01v8 w=5.000 l=0.500
XM1_5 middle_1_5 gate source body sky130_fd_pr__nfet_01v8 w=5.000 l=2.500
XC1_5 output_1 cascode middle_1_5 body sky130_fd_pr__nfet_01v8 w=5.000 l=0.500
XM1_6 middle_1_6 gate source body sky130_fd_pr__nfet_01v8 w=5.000 l=2.500
XC1_6 output_1 cascode middle_1_6 body sky130_fd_pr__nfet_01v8 w=5.000 l=0.500
XM1_7 middle_1_7 gate source body sky130_fd_pr__nfet_01v8 w=5.000 l=2.500
XC1_7 output_1 cascode middle_1_7 body sky130_fd_pr__nfet_01v8 w=5.000 l=0.500
XM1_8 middle_1_8 gate source body sky130_fd_pr__nfet_01v8 w=5.000 l=2.500
XC1_8 output_1 cascode middle_1_8 body sky130_fd_pr__nfet_01v8 w=5.000 l=0.500
XM1_9 middle_1_9 gate source body sky130_fd_pr__nfet_01v8 w=5.000 l=2.500
XC1_9 output_1 cascode middle_1_9 body sky130_fd_pr__nfet_01v8 w=5.000 l=0.500
XM1_10 middle_1_10 gate source body sky130_fd_pr__nfet_01v8 w=5.000 l=2.500
XC1_10 output_1 cascode middle_1_10 body sky130_fd_pr__nfet_01v8 w=5.000 l=0.500
XM1_11 middle_1_11 gate source body sky130_fd_pr__nfet_01v8 w=5.000 l=2.500
XC1_11 output_1 cascode middle_1_11 body sky130_fd_pr__nfet_01v8 w=5.000 l=0.500
XM1_12 middle_1_12 gate source body sky130_fd_pr__nfet_01v8 w=5.000 l=2.500
XC1_12 output_1 cascode middle_1_12 body sky130_fd_pr__nfet_01v8 w=5.000 l=0.500
XD1_1 middle_dummy_1 source source body sky130_fd_pr__nfet_01v8 w=5.000 l=2.500
XD1_2 source source middle_dummy_1 body sky130_fd_pr__nfet_01v8 w=5.000 l=0.500
XD2_1 middle_dummy_2 source source body sky130_fd_pr__nfet_01v8 w=5.000 l=2.500
XD2_2 source source middle_dummy_2 body sky130_fd_pr__nfet_01v8 w=5.000 l=0.500
.ends cascode_nfet_output

.control
option noinit

* Final voltage
op
let final_voltage = v(diode)
print final_voltage
set final = "$&final_voltage"
alter vreference dc = $final
alter @vreference[pwl] = [ 0 0 1p $final ]

foreach gate 0 1.8
  if $gate = 0
    set state = open
  else
    set state = closed
  end
  alter vclose dc = $gate

  * Mirror device at the final voltage
  op
  let gm_over_id_$state = @m.xsinks.x1.xm1_1.msky130_fd_pr__nfet_01v8[gm] / @m.xsinks.x1.xm1_1.msky130_fd_pr__nfet_01v8[id]
  let final_current = -i(vsink1)
  print gm_over_id_$state final_current
  set current = "$&final_current"

  * Time constant of the line against the reference
  ac dec 200 1 10g
  meas ac corner when vm(line_n)=0.70710678 fall=1
  let time_constant_$state = 1/(2*pi*corner)
  print time_constant_$state

  * Step, to the last moment under 90% of the final current
  let step = 1/(2*pi*corner) / 200
  let stop = 8/(2*pi*corner)
  tran $&step $&stop 0 $&step
  let level = 0.9*$current
  meas tran reached when v(current_sink1)=level cross=last
  meas tran line find v(line_n) at=reached
  let settle_time_$state = reached
  let gap_$state = $final - line
  print settle_time_$state gap_$state
end
.endc

.end

* Generator bench circuit

.include ../spice/delay_line.spice
.include ../spice/pa_array.spice
.include ../spice/uwb_pulser.spice
.include ../spice/package.spice
.include ../spice/cal_sar_logic.spice

.param ramp_start=10n ramp_stop=210n iref_value=100u clock_start=300n

* board supply: bench source, trace and decoupling
vsupply supply_src 0 pwl(0 0 {ramp_start} 0 {ramp_stop} {vdd})
rsupply supply_src vdd_board 0.1
cboard vdd_board board_esr 100n
rboard board_esr 0 0.02
vmeasure vdd_board vdd_pcb 0

* reference current, ramped with the supply, 1 Mohm output impedance
iref vdd_pcb iref_b pwl(0 0 {ramp_start} 0 {ramp_stop} {iref_value})
riref iref_b 0 1meg

* clock (LAUNCH) and reference edge 1.25 ns later, 50 ohm drivers with 50 ps edges
vclock clock_src 0 pulse(0 {vdd} {clock_start} 50p 50p 49.95n 100n)
rclock clock_src launch_b 50
vreference reference_src 0 pulse(0 {vdd} {clock_start+1.25n} 50p 50p 49.95n 100n)
rreference reference_src ref_b 50

* reset follows the supply ramp
vreset reset_src 0 pwl(0 0 {ramp_stop} 0 {ramp_stop+1n} {vdd})
rreset reset_src rstn_b 1k

* package and antenna
xpackage outp outn vddl vssl vddd vssd vssp launch ref iref rstn ant vdd_pcb 0 launch_b ref_b iref_b rstn_b package
rantenna ant 0 50

* generator and its calibration logic
xdut launch ref iref t0 t1 t2 t3 t4 pulse_en cal_en early outp outn vddl vssl vddd vssd vssp uwb_pulser
xlogic launch rstn early override_en override4 override3 override2 override1 override0 t4 t3 t2 t1 t0 pulse_en cal_en
+ cal_done vddd vssd cal_sar_logic

* stack compliance replica
* A bench copy of the bias and one PA unit with its switch on measures the unit stack's compliance at the run's
* own corner. It is not part of the IP and shares only ground with the generator. Its supply and reference are
* steady, so the operating point at time 0 biases it. That operating point can need gmin stepping (it did at tt),
* and a vmax warning of the bias resistor in the log then comes from the first, failed attempt. The drain is swept
* in the transient, because a dc command after it would start cal_sar's co-simulation a second time, which d_cosim
* refuses. The ramp is slow enough that the charging current of the unit's nodes moves the compliance
* less than 2 mV above a DC sweep.
.param sweep_start=50n sweep_stop=1450n
vreplica replica_src 0 {vdd}
rreplica replica_src replica_vdd 0.1
ireplica replica_vdd replica_iref {iref_value}
rreplica_iref replica_iref 0 1meg
xreplica_bias replica_iref replica_vbn replica_vcas replica_vstp replica_vstn replica_vdd 0 0 bias
xreplica_unit replica_vdd replica_vbn replica_vcas replica_drain 0 pa_unit
vreplica_drain replica_drain_src 0 pwl(0 1.25 {sweep_start} 1.25 {sweep_stop} 0.25)
rreplica_drain replica_drain_src replica_drain 1

.save v(ant) v(cal_done) v(pulse_en) v(clock_src) v(vdd_pcb) i(vmeasure) v(outp) v(outn) v(vssp) v(xdut.vcas) v(xdut.vbn)
.save v(xdut.vddl) v(vssl) v(xdut.vddd) v(vssd) v(precise)
.save v(replica_drain) i(vreplica_drain)
.save @r.xpackage.rbond_vddl[i] @r.xpackage.rbond_vddd[i] @r.xpackage.rtap[i]
.save v(xdut.p1) v(xdut.p2) v(xdut.p3) v(xdut.p4) v(xdut.p5) v(xdut.p6) v(xdut.p7) v(xdut.p8) v(xdut.p9) v(xdut.p10)
.save v(xdut.xpa.xpa1_group1_unit1.mid_a) v(xdut.xpa.xpa1_group1_unit1.tail_a)
.save v(xdut.xpa.xpa1_group2_unit1.mid_a) v(xdut.xpa.xpa1_group2_unit1.tail_a)
.save v(xdut.xpa.xpa1_group3_unit1.mid_a) v(xdut.xpa.xpa1_group3_unit1.tail_a)
.save v(xdut.xpa.xpa1_group4_unit1.mid_a) v(xdut.xpa.xpa1_group4_unit1.tail_a)
.save v(xdut.xpa.xpa1_group5_unit1.mid_a) v(xdut.xpa.xpa1_group5_unit1.tail_a)
.save v(xdut.xpa.xpa1_group6_unit1.mid_a) v(xdut.xpa.xpa1_group6_unit1.tail_a)
.save v(xdut.xpa.xpa2_group1_unit1.mid_a) v(xdut.xpa.xpa2_group1_unit1.tail_a)
.save v(xdut.xpa.xpa2_group2_unit1.mid_a) v(xdut.xpa.xpa2_group2_unit1.tail_a)
.save v(xdut.xpa.xpa2_group3_unit1.mid_a) v(xdut.xpa.xpa2_group3_unit1.tail_a)
.save v(xdut.xpa.xpa2_group4_unit1.mid_a) v(xdut.xpa.xpa2_group4_unit1.tail_a)
.save v(xdut.xpa.xpa2_group5_unit1.mid_a) v(xdut.xpa.xpa2_group5_unit1.tail_a)
.save v(xdut.xpa.xpa2_group6_unit1.mid_a) v(xdut.xpa.xpa2_group6_unit1.tail_a)
.save v(xdut.xpa.xpa3_group1_unit1.mid_a) v(xdut.xpa.xpa3_group1_unit1.tail_a)
.save v(xdut.xpa.xpa3_group2_unit1.mid_a) v(xdut.xpa.xpa3_group2_unit1.tail_a)
.save v(xdut.xpa.xpa3_group3_unit1.mid_a) v(xdut.xpa.xpa3_group3_unit1.tail_a)
.save v(xdut.xpa.xpa3_group4_unit1.mid_a) v(xdut.xpa.xpa3_group4_unit1.tail_a)
.save v(xdut.xpa.xpa3_group5_unit1.mid_a) v(xdut.xpa.xpa3_group5_unit1.tail_a)
.save v(xdut.xpa.xpa3_group6_unit1.mid_a) v(xdut.xpa.xpa3_group6_unit1.tail_a)
* nodes of the tap gates, for the device-voltage figure
.save v(pulse_en) v(xdut.xline.q0) v(xdut.xline.q1) v(xdut.xline.q2) v(xdut.xline.q3) v(xdut.xline.q4) v(xdut.xline.q5) v(xdut.xline.q6) v(xdut.xline.q7) v(xdut.xline.q8) v(xdut.xline.q9) v(xdut.xline.q10)
.save v(xdut.xline.xg1.a1) v(xdut.xline.xg1.x) v(xdut.xline.xg1.n1) v(xdut.xline.xg1.n2) v(xdut.xline.xg1.y1) v(xdut.xline.xg1.y2) v(xdut.xline.xg1.y3) v(xdut.xline.xg1.y4)
.save v(xdut.xline.xg2.a1) v(xdut.xline.xg2.x) v(xdut.xline.xg2.n1) v(xdut.xline.xg2.n2) v(xdut.xline.xg2.y1) v(xdut.xline.xg2.y2) v(xdut.xline.xg2.y3) v(xdut.xline.xg2.y4)
.save v(xdut.xline.xg3.a1) v(xdut.xline.xg3.x) v(xdut.xline.xg3.n1) v(xdut.xline.xg3.n2) v(xdut.xline.xg3.y1) v(xdut.xline.xg3.y2) v(xdut.xline.xg3.y3) v(xdut.xline.xg3.y4)
.save v(xdut.xline.xg4.a1) v(xdut.xline.xg4.x) v(xdut.xline.xg4.n1) v(xdut.xline.xg4.n2) v(xdut.xline.xg4.y1) v(xdut.xline.xg4.y2) v(xdut.xline.xg4.y3) v(xdut.xline.xg4.y4)
.save v(xdut.xline.xg5.a1) v(xdut.xline.xg5.x) v(xdut.xline.xg5.n1) v(xdut.xline.xg5.n2) v(xdut.xline.xg5.y1) v(xdut.xline.xg5.y2) v(xdut.xline.xg5.y3) v(xdut.xline.xg5.y4)
.save v(xdut.xline.xg6.a1) v(xdut.xline.xg6.x) v(xdut.xline.xg6.n1) v(xdut.xline.xg6.n2) v(xdut.xline.xg6.y1) v(xdut.xline.xg6.y2) v(xdut.xline.xg6.y3) v(xdut.xline.xg6.y4)
.save v(xdut.xline.xg7.a1) v(xdut.xline.xg7.x) v(xdut.xline.xg7.n1) v(xdut.xline.xg7.n2) v(xdut.xline.xg7.y1) v(xdut.xline.xg7.y2) v(xdut.xline.xg7.y3) v(xdut.xline.xg7.y4)
.save v(xdut.xline.xg8.a1) v(xdut.xline.xg8.x) v(xdut.xline.xg8.n1) v(xdut.xline.xg8.n2) v(xdut.xline.xg8.y1) v(xdut.xline.xg8.y2) v(xdut.xline.xg8.y3) v(xdut.xline.xg8.y4)
.save v(xdut.xline.xg9.a1) v(xdut.xline.xg9.x) v(xdut.xline.xg9.n1) v(xdut.xline.xg9.n2) v(xdut.xline.xg9.y1) v(xdut.xline.xg9.y2) v(xdut.xline.xg9.y3) v(xdut.xline.xg9.y4)
.save v(xdut.xline.xg10.a1) v(xdut.xline.xg10.x) v(xdut.xline.xg10.n1) v(xdut.xline.xg10.n2) v(xdut.xline.xg10.y1) v(xdut.xline.xg10.y2) v(xdut.xline.xg10.y3) v(xdut.xline.xg10.y4)

.control
* XSPICE would cut trtol to 1, which stalls the steps at the package's coupled windings
set xtrtol=7

* Until the deck's node precise rises the run goes at reltol 1e-3, and from there at the project's reltol. The
* pulser raises it with PULSE_EN, and the untrimmed run 20 ns before its first clock edge. Each LAUNCH
* and reset edge rings the die against the drain bond wires at 5.7 GHz (the drain pads swing 0.3 mV rms,
* Q near 300, only the wire resistance damps it), and at reltol 1e-4 the steps follow that ring for
* 9 ns: 1266 steps in the 4 ns after the first LAUNCH against 441 at 1e-3 (pulser deck at tt, 0 to
* 312 ns, scratch runs). Before then only the search or the bias start-up acts, and it reads TAP10 against REFD, which
* move tens of ps apart at one trim step.
set project_reltol = $reltol
option reltol=1e-3
stop when precise > 0.6
run
delete all
option reltol=$project_reltol
resume

* figures' waveforms
let ant = v(ant)
let clk = v(clock_src)
let psup = v(vdd_pcb)*i(vmeasure)

* power by supply: each core rail through its bond wires, and the PA drains through the balun's centre tap
let pvddl = -v(vdd_pcb)*@r.xpackage.rbond_vddl[i]
let pvddd = -v(vdd_pcb)*@r.xpackage.rbond_vddd[i]
let pdrain = -v(vdd_pcb)*@r.xpackage.rtap[i]

* highest |Vgs|, |Vgd| or |Vds| of any PA device or tap-gate output device and highest on-die rail, and what sets it
* Units of a group share their nodes' waveforms, so the first half stack of the first unit stands for the group.
let vstress = 0*time
let worst = 0
set worst_at = "nothing"
foreach pa 1 2 3
  foreach group 1 2 3 4 5 6
    let pulse = 2*$pa - 2 + $group
    let odd = pulse - 2*floor(pulse/2)
    set line = "$&pulse"
    if odd > 0.5
      let drain = v(outp)
    else
      let drain = v(outn)
    end
    let gate = v(xdut.p$line)
    let mid = v(xdut.xpa.xpa{$pa}_group{$group}_unit1.mid_a)
    let tail = v(xdut.xpa.xpa{$pa}_group{$group}_unit1.tail_a)
    let cascode_vgs = abs(v(xdut.vcas) - mid)
    let cascode_vgd = abs(v(xdut.vcas) - drain)
    let cascode_vds = abs(drain - mid)
    let switch_vgs = abs(gate - tail)
    let switch_vgd = abs(gate - mid)
    let switch_vds = abs(mid - tail)
    let source_vgs = abs(v(xdut.vbn) - v(vssp))
    let source_vgd = abs(v(xdut.vbn) - tail)
    let source_vds = abs(tail - v(vssp))
    foreach part cascode_vgs cascode_vgd cascode_vds switch_vgs switch_vgd switch_vds source_vgs source_vgd source_vds
      let stress = $part
      let peak = vecmax(stress)
      if peak > worst
        let worst = peak
        set worst_at = "xpa{$pa}_group{$group} $part"
      end
      let vstress = 0.5*(vstress + stress + abs(vstress - stress))
    end
  end
end

* every idle device on a rail sees the rail's own peak
let rail_vddl = v(xdut.vddl) - v(vssl)
let rail_vddd = v(xdut.vddd) - v(vssd)
foreach part rail_vddl rail_vddd
  let stress = $part
  let peak = vecmax(stress)
  echo "device stress: $part peaks at $&peak V"
  if peak > worst
    let worst = peak
    set worst_at = "$part"
  end
  let vstress = 0.5*(vstress + stress + abs(vstress - stress))
end
* every device of the tap gate of each P line: inputs A (tap k) and B (tap k-1) and EN, the AND of A, B and
* EN (MAP/MAN, MXP*/MXN*), its four driver stages (MD1 to MD4) and the output stage (MD5) that drives the
* line. Each stage's output rings past the rails on its edges by the Miller charge of the next edge (the
* tap gates were read at ff_cold in the harness of tap_gates.py: P lines to 1.375 V, the AND's series node
* 0.14 V below VSSD). A voltage is named by its device; pMOS and nMOS of one stage share the gate-drain
* voltage, and a stage's gate-source voltages are the drain-source voltages of the stage before it.
let g_hi = v(xdut.vddd)
let g_lo = v(vssd)
let g_en = v(pulse_en)
foreach line 1 2 3 4 5 6 7 8 9 10
  let previous = $line - 1
  set before = "$&previous"
  let g_a = v(xdut.xline.q$line)
  let g_b = v(xdut.xline.q$before)
  let g_a1 = v(xdut.xline.xg{$line}.a1)
  let g_x = v(xdut.xline.xg{$line}.x)
  let g_n1 = v(xdut.xline.xg{$line}.n1)
  let g_n2 = v(xdut.xline.xg{$line}.n2)
  let g_y1 = v(xdut.xline.xg{$line}.y1)
  let g_y2 = v(xdut.xline.xg{$line}.y2)
  let g_y3 = v(xdut.xline.xg{$line}.y3)
  let g_y4 = v(xdut.xline.xg{$line}.y4)
  let g_p = v(xdut.p$line)
  let map_vds = abs(g_hi - g_a1)
  let map_vgs = abs(g_hi - g_a)
  let ma_vgd = abs(g_a - g_a1)
  let man_vds = abs(g_a1 - g_lo)
  let man_vgs = abs(g_a - g_lo)
  let mxp_vds = abs(g_hi - g_x)
  let mxpa_vgd = abs(g_a1 - g_x)
  let mxpb_vgs = abs(g_hi - g_b)
  let mxb_vgd = abs(g_b - g_x)
  let mxpe_vgs = abs(g_hi - g_en)
  let mxpe_vgd = abs(g_en - g_x)
  let mxnb_vds = abs(g_x - g_n1)
  let mxnb_vgs = abs(g_b - g_n1)
  let mxna_vds = abs(g_n1 - g_n2)
  let mxna_vgs = abs(g_a1 - g_n2)
  let mxna_vgd = abs(g_a1 - g_n1)
  let mxne_vds = abs(g_n2 - g_lo)
  let mxne_vgs = abs(g_en - g_lo)
  let mxne_vgd = abs(g_en - g_n2)
  let md1n_vgs = abs(g_x - g_lo)
  let md1_vgd = abs(g_x - g_y1)
  let md1p_vds = abs(g_hi - g_y1)
  let md1n_vds = abs(g_y1 - g_lo)
  let md2_vgd = abs(g_y1 - g_y2)
  let md2p_vds = abs(g_hi - g_y2)
  let md2n_vds = abs(g_y2 - g_lo)
  let md3_vgd = abs(g_y2 - g_y3)
  let md3p_vds = abs(g_hi - g_y3)
  let md3n_vds = abs(g_y3 - g_lo)
  let md4_vgd = abs(g_y3 - g_y4)
  let md4p_vds = abs(g_hi - g_y4)
  let md4n_vds = abs(g_y4 - g_lo)
  let md5_vgd = abs(g_y4 - g_p)
  let md5p_vds = abs(g_hi - g_p)
  let md5n_vds = abs(g_p - g_lo)
  foreach part map_vds map_vgs ma_vgd man_vds man_vgs mxp_vds mxpa_vgd mxpb_vgs mxb_vgd mxpe_vgs mxpe_vgd mxnb_vds mxnb_vgs mxna_vds mxna_vgs mxna_vgd mxne_vds mxne_vgs mxne_vgd md1n_vgs md1_vgd md1p_vds md1n_vds md2_vgd md2p_vds md2n_vds md3_vgd md3p_vds md3n_vds md4_vgd md4p_vds md4n_vds md5_vgd md5p_vds md5n_vds
    let stress = $part
    let peak = vecmax(stress)
    if peak > worst
      let worst = peak
      set worst_at = "tap gate of P$line $part"
    end
    let vstress = 0.5*(vstress + stress + abs(vstress - stress))
  end
end
echo "device stress: highest is $&worst V, set by $worst_at"

* lowest drain-to-VSSP voltage of a drain whose units conduct, 10 V where none does
let half = 0.5*v(vdd_pcb)
let onp = (v(xdut.p1) gt half) + (v(xdut.p3) gt half) + (v(xdut.p5) gt half) + (v(xdut.p7) gt half) + (v(xdut.p9) gt half)
let onn = (v(xdut.p2) gt half) + (v(xdut.p4) gt half) + (v(xdut.p6) gt half) + (v(xdut.p8) gt half) + (v(xdut.p10) gt half)
let lowp = v(outp) - v(vssp) + 10*(onp lt 0.5)
let lown = v(outn) - v(vssp) + 10*(onn lt 0.5)
let vdrain = 0.5*(lowp + lown - abs(lowp - lown))

* drain junctions over VSSP
let junction_p = v(outp) - v(vssp)
let junction_n = v(outn) - v(vssp)

* replica's sweep
let unit_drain = v(replica_drain)
let unit_current = -i(vreplica_drain)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata compliance.txt unit_drain unit_current
.endc

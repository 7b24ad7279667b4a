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

.save v(ant) v(cal_done) v(pulse_en) v(clock_src) v(vdd_pcb) i(vmeasure) v(outp) v(outn) v(vssp) v(xdut.vcas) v(xdut.vbn)
.save v(xdut.vddl) v(vssl) v(xdut.vddd) v(vssd) v(precise)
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
* the output devices of each tap gate drive a P line from VDDD and VSSD, and the line rings past both rails
* on its edges (the P lines were read at ff_cold: P1 reached 1.375 V over VSSD as it fell)
foreach line 1 2 3 4 5 6 7 8 9 10
  let tap_nmos_vds = abs(v(xdut.p$line) - v(vssd))
  let tap_pmos_vds = abs(v(xdut.vddd) - v(xdut.p$line))
  foreach part tap_nmos_vds tap_pmos_vds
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
.endc

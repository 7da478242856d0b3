dlhr_hold: ixsafe__dlhr_1 writes with a 1 ns GATE pulse, holds, and recovers from single-node strikes
* Runs on the schematic: signoff sim signoff/ixsafe.toml dlhr_hold --schematic --corner CORNER
* One ngspice session; every case is a tran run in the control block, Q unloaded (fan-out 0).
*
* 1, 2  write/hold run (31 ns): GATE pulses of 1.0 ns (50% to 50%, 100 ps edges) at 1, 11 and 21 ns
*       write 1, 0, 1; D moves to the opposite value 1.9 ns after each pulse. A write is right when
*       Q and x1..x4, c are within 10% of vdd of the node-value table from 0.5 ns after GATE falls
*       until D moves; a hold is right when they stay so, with D opposite, until the next pulse.
* 3     strike runs (46 ns): write s with one 1.0 ns GATE pulse at 1 ns, D to !s at 4 ns, strike at
*       6 ns, judged at 46 ns (40 ns after the strike): a flip is Q past vdd/2 from s, or any of
*       x1..x4, c more than 10% of vdd from its rail, or any of them wrong from 3 to 6 ns.
*       x1..x4, c and Q each take 200 fC, toward the other rail, at each stored value.
* 4     gn pulled down and gp pulled up (the rails that open the write gates), D opposite: the same
*       run at 0 and 200 fC first, then 8 bisection steps in log space on [0.1, 200] fC.
*
* Strike: I(t) = Q/(tf-tr)*(exp(-t/tf)-exp(-t/tr)), tr = 5 ps, tf = 50 ps, from a unit PWL of the
* bracket (162 points: 0.5 ps steps to 30 ps, 2.5 ps to 150 ps, 10 ps to 600 ps, 50 ps to 1 ns,
* then 0) through a VCCS of gain Q/45 ps, signed to pull the node toward the other rail. ngspice
* steps on each PWL corner; each run measures the charge that the 0 V sense source in series
* carried from 5.9 to 8 ns (sch_qinj_NODE_vS_fc; sch_qcrit_NODE_vS_qinj_fc at the critical charge).
*
* Figures: sch_write0_ok, sch_write1_ok, sch_hold0_ok, sch_hold1_ok (1 = right); per struck node
* and stored value, sch_flip_NODE_vS (1 = flipped), sch_swing_NODE_vS_v (the node's furthest move
* toward the other rail), sch_settle_NODE_vS_ns (from the strike to the last time out of the 10% bands);
* for gn, gp, sch_qcrit_NODE_vS_fc (least charge seen to flip; with _over200 = 1 it is only known
* to be at least 200 fC), _below_fc (most charge seen to hold), _flip0, _flip200.

.param vdd=1.8

Vpwr vpwr 0 {vdd}
Eg gate 0 gsh 0 {vdd}
Vgsh gsh 0 PWL(0 0 1n 0 1.1n 1 2n 1 2.1n 0 11n 0 11.1n 1 12n 1 12.1n 0 21n 0 21.1n 1 22n 1 22.1n 0)
Ed d 0 dsh 0 {vdd}
Vdsh dsh 0 PWL(0 1 4n 1 4.1n 0 14n 0 14.1n 1 24n 1 24.1n 0)
xdut d gate 0 0 vpwr vpwr q ixsafe__dlhr_1

* unit strike shape, starting at 6 ns
Vsh sh 0 PWL(
+ 0p 0 0.5p 0.0852124 1p 0.161468 1.5p 0.229627 2p 0.290469 2.5p 0.344699 3p 0.392953 3.5p 0.435809
+ 4p 0.473787 4.5p 0.507362 5p 0.536958 5.5p 0.562963 6p 0.585726 6.5p 0.605564 7p 0.622761 7.5p 0.637578
+ 8p 0.650247 8.5p 0.660981 9p 0.669971 9.5p 0.677391 10p 0.683395 10.5p 0.688128 11p 0.691716 11.5p 0.694275
+ 12p 0.69591 12.5p 0.696716 13p 0.696778 13.5p 0.696174 14p 0.694974 14.5p 0.69324 15p 0.691031 15.5p 0.688398
+ 16p 0.685387 16.5p 0.682041 17p 0.678397 17.5p 0.674491 18p 0.670353 18.5p 0.666011 19p 0.661491 19.5p 0.656815
+ 20p 0.652004 20.5p 0.647078 21p 0.642051 21.5p 0.636941 22p 0.631759 22.5p 0.626519 23p 0.621232 23.5p 0.615907
+ 24p 0.610554 24.5p 0.60518 25p 0.599793 25.5p 0.594399 26p 0.589004 26.5p 0.583613 27p 0.578232 27.5p 0.572863
+ 28p 0.567511 28.5p 0.562179 29p 0.556871 29.5p 0.551588 30p 0.546333 32.5p 0.520542 35p 0.495673 37.5p 0.471813
+ 40p 0.448994 42.5p 0.427211 45p 0.406446 47.5p 0.386666 50p 0.367834 52.5p 0.34991 55p 0.332854 57.5p 0.316627
+ 60p 0.301188 62.5p 0.286501 65p 0.27253 67.5p 0.259239 70p 0.246596 72.5p 0.23457 75p 0.22313 77.5p 0.212248
+ 80p 0.201896 82.5p 0.19205 85p 0.182683 87.5p 0.173774 90p 0.165299 92.5p 0.157237 95p 0.149569 97.5p 0.142274
+ 100p 0.135335 102.5p 0.128735 105p 0.122456 107.5p 0.116484 110p 0.110803 112.5p 0.105399 115p 0.100259 117.5p 0.0953692
+ 120p 0.090718 122.5p 0.0862936 125p 0.082085 127.5p 0.0780817 130p 0.0742736 132.5p 0.0706512 135p 0.0672055 137.5p 0.0639279
+ 140p 0.0608101 142.5p 0.0578443 145p 0.0550232 147.5p 0.0523397 150p 0.0497871 160p 0.0407622 170p 0.0333733 180p 0.0273237
+ 190p 0.0223708 200p 0.0183156 210p 0.0149956 220p 0.0122773 230p 0.0100518 240p 0.00822975 250p 0.00673795 260p 0.00551656
+ 270p 0.00451658 280p 0.00369786 290p 0.00302755 300p 0.00247875 310p 0.00202943 320p 0.00166156 330p 0.00136037 340p 0.00111378
+ 350p 0.000911882 360p 0.000746586 370p 0.000611253 380p 0.000500451 390p 0.000409735 400p 0.000335463 410p 0.000274654 420p 0.000224867
+ 430p 0.000184106 440p 0.000150733 450p 0.00012341 460p 0.000101039 470p 8.27241e-05 480p 6.77287e-05 490p 5.54516e-05 500p 4.53999e-05
+ 510p 3.71703e-05 520p 3.04325e-05 530p 2.4916e-05 540p 2.03995e-05 550p 1.67017e-05 560p 1.36742e-05 570p 1.11955e-05 580p 9.16609e-06
+ 590p 7.50456e-06 600p 6.14421e-06 650p 2.26033e-06 700p 8.31529e-07 750p 3.05902e-07 800p 1.12535e-07 850p 4.13994e-08 900p 1.523e-08
+ 950p 5.6028e-09 1000p 0
+ ) td=6n

* one strike source on each node, all off until a run sets its gain
gx1 0 mx1 sh 0 0
vsx1 mx1 xdut.x1 0
gx2 0 mx2 sh 0 0
vsx2 mx2 xdut.x2 0
gx3 0 mx3 sh 0 0
vsx3 mx3 xdut.x3 0
gx4 0 mx4 sh 0 0
vsx4 mx4 xdut.x4 0
gc 0 mc sh 0 0
vsc mc xdut.c 0
gq 0 mq sh 0 0
vsq mq q 0
ggn 0 mgn sh 0 0
vsgn mgn xdut.gn 0
ggp 0 mgp sh 0 0
vsgp mgp xdut.gp 0

.control
* Vectors made before the first tran live in the plot const and hold the state of the loops;
* each run's own figures are made in its plot, handed over in shell variables, and the plot is
* destroyed.
let vdd_ = 0
let k = 0
let preok = 1
let nflip = 0
let search = 0
let sv = 0
let nsv = 1
let nodeval = 0
let sgn = 1
let nruns = 1
let step = 0
let lo = 0.1
let hi = 200
let flip0 = 0
let flip200 = 0
let qhi = 0
let qfc = 0
let g = 0
let flip = 0
let qinj = 0

* ---- 1, 2: write and hold ----
tran 10p 31n
let vd = v(vpwr)[0]
let vh = vd/2
let tol = 0.1*vd
* bad0, bad1: 1 where Q or a storage node is more than 10% of vdd off the table for a stored 0, 1
let bad0 = (abs(v(q)) gt tol) | (abs(v(xdut.x1)-vd) gt tol) | (abs(v(xdut.x2)) gt tol) | (abs(v(xdut.x3)-vd) gt tol) | (abs(v(xdut.x4)) gt tol) | (abs(v(xdut.c)-vd) gt tol)
let bad1 = (abs(v(q)-vd) gt tol) | (abs(v(xdut.x1)) gt tol) | (abs(v(xdut.x2)-vd) gt tol) | (abs(v(xdut.x3)) gt tol) | (abs(v(xdut.x4)-vd) gt tol) | (abs(v(xdut.c)) gt tol)
let w0ok = 1 - vecmax(bad0*(time ge 12.6n)*(time le 14n))
let w1ok = 1 - vecmax(bad1*(time ge 22.6n)*(time le 24n))
let h0ok = 1 - vecmax(bad0*(time ge 14n)*(time le 21n))
let h1ok = (1 - vecmax(bad1*(time ge 4n)*(time le 11n)))*(1 - vecmax(bad1*(time ge 24n)*(time le 31n)))
let h0dev = 1e3*vecmax(abs(v(q))*(time ge 14n)*(time le 21n))
let h1dev = 1e3*vecmax(abs(v(q)-vd)*(time ge 24n)*(time le 31n))
echo "sch_gate_pulse_ns = 1"
echo "sch_write0_ok = $&w0ok"
echo "sch_write1_ok = $&w1ok"
echo "sch_hold0_ok = $&h0ok"
echo "sch_hold1_ok = $&h1ok"
echo "sch_hold0_q_dev_mv = $&h0dev"
echo "sch_hold1_q_dev_mv = $&h1dev"
* delays of the write from 0 to 1 at 21 ns and from 1 to 0 at 11 ns
meas tran tgq_r trig v(gate) val=$&vh rise=1 td=20.5n targ v(q) val=$&vh rise=1 td=20.5n
meas tran tgq_f trig v(gate) val=$&vh rise=1 td=10.5n targ v(q) val=$&vh fall=1 td=10.5n
meas tran tcq_r trig v(xdut.c) val=$&vh fall=1 td=20.5n targ v(q) val=$&vh rise=1 td=20.5n
meas tran tcq_f trig v(xdut.c) val=$&vh rise=1 td=10.5n targ v(q) val=$&vh fall=1 td=10.5n
let tgqr = tgq_r*1e12
let tgqf = tgq_f*1e12
let tcq = 1e12*(tcq_r + tcq_f)/2
let ndel = 40e3/tcq
echo "sch_tpd_gate_q_rise_ps = $&tgqr"
echo "sch_tpd_gate_q_fall_ps = $&tgqf"
echo "sch_tpd_c_q_ps = $&tcq"
echo "sch_check_after_ns = 40"
echo "sch_check_in_c_q_delays = $&ndel"
set r_vdd = "$&vd"
destroy
let vdd_ = $r_vdd

* ---- 3, 4: strikes ----
alter @vgsh[pwl] = [ 0 0 1n 0 1.1n 1 2n 1 2.1n 0 ]
* x1 x3 c hold !s, x2 x4 q hold s: one strike of 200 fC each. gn, gp: the least charge that flips.
set nodes = ( x1 x3 c x2 x4 q gn gp )
let k = 0
foreach nd $nodes
  let search = k ge 6
  foreach s 0 1
    let sv = $s
    let nsv = 1 - sv
    alter @vdsh[pwl] = [ 0 $&sv 4n $&sv 4.1n $&nsv ]
*   the struck node's value, and the pull toward the other rail: up (+1) from 0, down (-1) from 1
    let nodeval = (k lt 3)*nsv + (k ge 3)*(k lt 6)*sv + (k eq 6)
    let sgn = 1 - 2*nodeval
    let nruns = 1 + 9*search
    let step = 0
    let lo = 0.1
    let hi = 200
    let flip0 = 0
    let flip200 = 0
    let qhi = 0
    while step lt nruns
      let qfc = 200
      if search
        if step eq 0
          let qfc = 0
        end
        if step gt 1
          let qfc = sqrt(lo*hi)
        end
      end
      let g = sgn*qfc*1e-15/45e-12
      alter @g{$nd}[gain] = $&g
      tran 10p 46n
      meas tran qstrike integ i(vs{$nd}) from=5.9n to=8n
      let qi = abs(qstrike)*1e15
      let qv = vdd_*sv
      let cv = vdd_*nsv
      let tl = 0.1*vdd_
      let bad = (abs(v(q)-qv) gt tl) | (abs(v(xdut.x1)-cv) gt tl) | (abs(v(xdut.x2)-qv) gt tl) | (abs(v(xdut.x3)-cv) gt tl) | (abs(v(xdut.x4)-qv) gt tl) | (abs(v(xdut.c)-cv) gt tl)
      let pre = 1 - vecmax(bad*(time ge 3n)*(time le 6n))
      let n1 = length(time) - 1
      let fl = (abs(v(q)[n1]-qv) gt vdd_/2) | (abs(v(xdut.x1)[n1]-cv) gt tl) | (abs(v(xdut.x2)[n1]-qv) gt tl) | (abs(v(xdut.x3)[n1]-cv) gt tl) | (abs(v(xdut.x4)[n1]-qv) gt tl) | (abs(v(xdut.c)[n1]-cv) gt tl)
      let fl = fl | (pre eq 0)
      if search eq 0
        let swing = vecmax(sgn*(v(m{$nd}) - nodeval*vdd_)*(time ge 6n)*(time le 8n))
        let settle = 1e9*vecmax(bad*time*(time ge 6n)) - 6
        let settle = settle*(settle gt 0)
        echo "sch_qinj_{$nd}_v{$s}_fc = $&qi"
        echo "sch_swing_{$nd}_v{$s}_v = $&swing"
        echo "sch_settle_{$nd}_v{$s}_ns = $&settle"
        echo "sch_flip_{$nd}_v{$s} = $&fl"
      end
      set r_flip = "$&fl"
      set r_pre = "$&pre"
      set r_qinj = "$&qi"
      destroy
      let flip = $r_flip
      let qinj = $r_qinj
      let preok = preok*$r_pre
      alter @g{$nd}[gain] = 0
      if search eq 0
        let nflip = nflip + flip
      else
        if step eq 0
          let flip0 = flip
        end
        if step eq 1
          let flip200 = flip
          let qhi = qinj
          if flip0 | (flip200 eq 0)
            let nruns = 0
          end
        end
        if step gt 1
          if flip
            let hi = qfc
            let qhi = qinj
          else
            let lo = qfc
          end
        end
      end
      let step = step + 1
    end
    if search
*     qcrit: the least charge seen to flip (0 when it flips with no strike); below: the most seen to hold.
*     over200 = 1: 200 fC does not flip, and qcrit is at least 200 fC.
      let over = (flip0 eq 0)*(flip200 eq 0)
      let qc = hi*(flip0 eq 0)
      let lo = lo*(flip0 eq 0)*(over eq 0) + 200*over
      echo "sch_qcrit_{$nd}_v{$s}_flip0 = $&flip0"
      echo "sch_qcrit_{$nd}_v{$s}_flip200 = $&flip200"
      echo "sch_qcrit_{$nd}_v{$s}_over200 = $&over"
      echo "sch_qcrit_{$nd}_v{$s}_fc = $&qc"
      echo "sch_qcrit_{$nd}_v{$s}_below_fc = $&lo"
      echo "sch_qcrit_{$nd}_v{$s}_qinj_fc = $&qhi"
    end
  end
  let k = k + 1
end
echo "sch_flip_count = $&nflip"
echo "sch_prestrike_ok = $&preok"
.endc
.end

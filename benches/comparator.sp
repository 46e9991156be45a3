Sub-ADC comparator thresholds against the output common mode, decision time and offset
.option num_threads=1

.csparam vdd_value={vdd}

* Supply and references with the macro's decoupling
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrefp_source refp_source 0 1.3
vrefn_source refn_source 0 0.5
rrefp refp_source vrefp 100
rrefn refn_source vrefn 100
xdecouple_p vrefp 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xdecouple_n vrefn 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
xladder vrefp vrefn 0 tap_hi tap_lo threshold_ladder

* MDAC outputs, one pair for each comparator so that both thresholds are searched at once. The
* 1 kOhm and 300 fF stand in for the OTA output and the Cs bottom plate that it drives.
vhi_p hi_p_source 0 pwl(0 0.9 1n 0.9)
vhi_n hi_n_source 0 pwl(0 0.9 1n 0.9)
vlo_p lo_p_source 0 pwl(0 0.9 1n 0.9)
vlo_n lo_n_source 0 pwl(0 0.9 1n 0.9)
rhi_p hi_p_source out_hi_p 1k
rhi_n hi_n_source out_hi_n 1k
rlo_p lo_p_source out_lo_p 1k
rlo_n lo_n_source out_lo_n 1k
xload_hi_p out_hi_p 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
xload_hi_n out_hi_n 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
xload_lo_p out_lo_p 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1
xload_lo_n out_lo_n 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1

* Two strobes through 50 Ohm and a kit buffer, as from the sub-ADC's gate. The first sets the
* latch to the state opposite to the one under test, the second decides.
vclock clock_source 0 pwl(0 0 2n 0 3n {vdd} 12n {vdd} 13n 0 21n 0 22n {vdd})
rclock clock_source clock_in 50
xstrobe clock_in 0 0 vdd vdd strobe sky130_fd_sc_hd__buf_2

xcomp_hi vdd 0 strobe out_hi_p out_hi_n tap_hi tap_lo hi hi_b comparator
xcomp_lo vdd 0 strobe out_lo_p out_lo_n tap_lo tap_hi lo lo_b comparator

.save v(strobe) v(hi) v(hi_b) v(lo) v(lo_b) v(tap_hi) v(tap_lo)

.control
let half = vdd_value/2
let error_worst = 0
let decision_worst = 0
let undecided = 0

* Every vector that outlives one analysis is made here, in the constant plot
let hi_low = 0
let hi_high = 0
let lo_low = 0
let lo_high = 0
let hi_test = 0
let lo_test = 0
let hi_preset = 0
let lo_preset = 0
let pp = 0
let pn = 0
let tp = 0
let tn = 0
let step = 0
let threshold_hi = 0
let threshold_lo = 0
let offset_hi = 0
let offset_lo = 0
let level = 0

* Bisection of 0.6 V in 10 halvings (0.6 mV), each step one run of two strobes. The first
* strobe decides low on a difference 0.3 V below the test value, the input moves to the test
* value from 8 ns, and the second strobe at 22 ns decides, read at 30 ns.
foreach cm 0.80 0.90 1.00
  let level = $cm
  let hi_low = -0.1
  let hi_high = 0.5
  let lo_low = -0.5
  let lo_high = 0.1
  let step = 0
  while step < 10
    let hi_test = (hi_low + hi_high)/2
    let lo_test = (lo_low + lo_high)/2
    let hi_preset = hi_test - 0.3
    let lo_preset = lo_test - 0.3
    let pp = level + hi_preset/2
    let pn = level - hi_preset/2
    let tp = level + hi_test/2
    let tn = level - hi_test/2
    alter @vhi_p[pwl] = [ 0 $&pp 8n $&pp 9n $&tp ]
    alter @vhi_n[pwl] = [ 0 $&pn 8n $&pn 9n $&tn ]
    let pp = level + lo_preset/2
    let pn = level - lo_preset/2
    let tp = level + lo_test/2
    let tn = level - lo_test/2
    alter @vlo_p[pwl] = [ 0 $&pp 8n $&pp 9n $&tp ]
    alter @vlo_n[pwl] = [ 0 $&pn 8n $&pn 9n $&tn ]
    tran 10p 32n
    meas tran q_hi find v(hi) at=30n
    meas tran q_hi_b find v(hi_b) at=30n
    meas tran q_lo find v(lo) at=30n
    meas tran q_lo_b find v(lo_b) at=30n
    if abs((q_hi > half) - (q_hi_b > half)) < 0.5
      let undecided = undecided + 1
    end
    if abs((q_lo > half) - (q_lo_b > half)) < 0.5
      let undecided = undecided + 1
    end
    if q_hi > half
      let hi_high = hi_test
    else
      let hi_low = hi_test
    end
    if q_lo > half
      let lo_high = lo_test
    else
      let lo_low = lo_test
    end
    destroy all
    let step = step + 1
  end
  let threshold_hi = (hi_low + hi_high)/2
  let threshold_lo = (lo_low + lo_high)/2
  echo "threshold_hi_$cm = $&threshold_hi"
  echo "threshold_lo_$cm = $&threshold_lo"

  * a search that ends at the edge of its interval has not found the threshold
  if (hi_low < -0.099) | (hi_high > 0.499) | (lo_low < -0.499) | (lo_high > 0.099)
    let undecided = undecided + 1
  end
  if abs(threshold_hi - 0.2) > error_worst
    let error_worst = abs(threshold_hi - 0.2)
  end
  if abs(threshold_lo + 0.2) > error_worst
    let error_worst = abs(threshold_lo + 0.2)
  end
  if level = 0.9
    let offset_hi = threshold_hi
    let offset_lo = threshold_lo
  end

  * Decision time 1 mV beyond each threshold, from the opposite state on either side
  foreach side 1 -1
    let hi_test = threshold_hi + $side*1m
    let lo_test = threshold_lo + $side*1m
    let hi_preset = hi_test - $side*0.3
    let lo_preset = lo_test - $side*0.3
    let pp = level + hi_preset/2
    let pn = level - hi_preset/2
    let tp = level + hi_test/2
    let tn = level - hi_test/2
    alter @vhi_p[pwl] = [ 0 $&pp 8n $&pp 9n $&tp ]
    alter @vhi_n[pwl] = [ 0 $&pn 8n $&pn 9n $&tn ]
    let pp = level + lo_preset/2
    let pn = level - lo_preset/2
    let tp = level + lo_test/2
    let tn = level - lo_test/2
    alter @vlo_p[pwl] = [ 0 $&pp 8n $&pp 9n $&tp ]
    alter @vlo_n[pwl] = [ 0 $&pn 8n $&pn 9n $&tn ]
    tran 10p 32n
    meas tran t_strobe when v(strobe)=$&half rise=2
    if $side = 1
      meas tran t_hi when v(hi)=$&half td=15n rise=1
      meas tran t_lo when v(lo)=$&half td=15n rise=1
    else
      meas tran t_hi when v(hi_b)=$&half td=15n rise=1
      meas tran t_lo when v(lo_b)=$&half td=15n rise=1
    end
    if t_hi - t_strobe > decision_worst
      let decision_worst = t_hi - t_strobe
    end
    if t_lo - t_strobe > decision_worst
      let decision_worst = t_lo - t_strobe
    end
    destroy all
  end
end

* Offset at 0.9 V against the taps' own difference, so that ladder mismatch is left out
op
let tap_step = v(tap_hi) - v(tap_lo)
let offset_hi_mv = 1000*(const.offset_hi - tap_step)
let offset_lo_mv = 1000*(const.offset_lo + tap_step)
let decision = 1e9*const.decision_worst

if const.undecided > 0
  echo "comparator undecided, or a threshold outside its search, in $&const.undecided cases"
else
  echo "threshold_error_v = $&const.error_worst"
  echo "decision_ns = $&decision"
  echo "offset_mv = $&offset_hi_mv"
  echo "offset_lo_mv = $&offset_lo_mv"
end
.endc
.end

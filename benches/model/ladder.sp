* akimbo-gauge model: settled ladder taps in each of the eight windows

.param window=0

* supply and reference
vdd vdd 0 {vdd}
vref vref_source 0 0.5
rref vref_source vref 100

* preamp bias from the core's reference, 20 uA
ibias vbp 0 20u
rbias vbp 0 10meg

* one-hot window select
vsel0 sel0 0 {(window == 0) ? vdd : 0}
vsel1 sel1 0 {(window == 1) ? vdd : 0}
vsel2 sel2 0 {(window == 2) ? vdd : 0}
vsel3 sel3 0 {(window == 3) ? vdd : 0}
vsel4 sel4 0 {(window == 4) ? vdd : 0}
vsel5 sel5 0 {(window == 5) ? vdd : 0}
vsel6 sel6 0 {(window == 6) ? vdd : 0}
vsel7 sel7 0 {(window == 7) ? vdd : 0}

* converter idle: UP low, CLK low
xcore 0 vdd 0 rstcap vcap vbuf_out vbp vbpc vref sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 vdd 0 core

.control
set num_threads=1

* supply level for the select sources
op
let level = v(vdd)
set vdd_level = "$&level"
destroy all

* Each window's select sources are altered in place, with no reset, which gave the same
* taps and leaves out a reading of the circuit for each window.
foreach k 0 1 2 3 4 5 6 7
  foreach w 0 1 2 3 4 5 6 7
    if $w eq $k
      alter vsel$w dc = $vdd_level
    else
      alter vsel$w dc = 0
    end
  end
  op
  foreach j 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let tap_mv = v(tap$j) * 1e3
    echo "tap_mv_{$k}_{$j} = $&tap_mv"
  end
  destroy all
end
.endc

.end

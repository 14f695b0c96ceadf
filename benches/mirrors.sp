* tidewake bias mirrors: output currents settling from a 10 us supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/bias_mirrors.spice
.param vdd=1.8

* TOLERANCES
* The feedback output is about 20 pA, so the default abstol of 1 pA is 5% of
* it and the default gmin of 1 pS adds 1.3 pA across its drain junction at
* 1.3 V. Both are set 1000 times lower. Gear integration is used because the
* trapezoidal rule left the divider's stiff nodes ringing and the feedback
* current 2% off its operating point at the end of the record.
.option abstol=1e-15 gmin=1e-15 method=gear

* SUPPLY RAMP
* The dc values serve the operating point that the ramp must reach. The
* reference is sunk from vdd, so it ramps with the supply and the transient
* starts from discharged mirrors.
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
iref vdd iref dc 20n pwl(0 0 10u 20n)

* LOADS
* Every output is held 0.5 V under the supply, where the PMOS diode that it
* feeds would hold it, and not below ground while the supply is under 0.5 V.
bhold hold 0 v = max(v(vdd) - 0.5, 0)
vdet hold ibias_det 0
vmain hold ibias_main 0
vreplica hold ibias_replica 0
vdac hold ibias_dac 0
vfeedback hold ibias_feedback 0

xbias iref ibias_det ibias_main ibias_replica ibias_feedback ibias_dac vdd 0 bias_mirrors

.control
set num_threads=1
save vdet#branch vmain#branch vreplica#branch vdac#branch vfeedback#branch
set outputs = ( det main replica dac feedback )

* FINAL CURRENTS
op
foreach output $outputs
  let final_{$output} = v{$output}#branch
end

* SETTLING
* The record must end within 0.5% of the operating point on every output,
* a tenth of the band, or the final values are not fair.
tran 1u 1m
let last = length(time) - 1
let settle_us = 0
set failed = 0
foreach output $outputs
  let error_{$output} = abs(v{$output}#branch / op1.final_{$output} - 1)
  let end_error = error_{$output}[last]
  let settle_{$output} = -1
  if end_error > 5m
    echo "Error: ibias_$output ends the record off its operating point by $&end_error"
    set failed = 1
  else
    meas tran settle_{$output} when error_{$output}=0.05 cross=last
    let found = settle_{$output} * 1e6
    if found < 0
      echo "Error: ibias_$output has no last crossing of its 5% band"
      set failed = 1
    end
    if found > settle_us
      let settle_us = found
    end
  end
end

* FIGURES
if $failed = 0
  let det_settle_us = settle_det * 1e6
  let main_settle_us = settle_main * 1e6
  let replica_settle_us = settle_replica * 1e6
  let dac_settle_us = settle_dac * 1e6
  let feedback_settle_us = settle_feedback * 1e6
  let det_na = op1.final_det * 1e9
  let main_na = op1.final_main * 1e9
  let replica_na = op1.final_replica * 1e9
  let dac_na = op1.final_dac * 1e9
  let feedback_pa = op1.final_feedback * 1e12
  print det_settle_us main_settle_us replica_settle_us dac_settle_us feedback_settle_us
  print settle_us
  print det_na main_na replica_na dac_na feedback_pa
end

* COST
rusage totiter
shell tclsh $ROOT/benches/cpu_time.tcl
.endc
.end

* tidewake trim DAC settling after each carry
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/xschem/bias_mirrors.spice
.include build/xschem/trim_dac.spice
.include build/xschem/comparator.spice
.param vdd=1.8 vdig=1.8
.option reltol=1e-4

* SUPPLY AND BIAS
* The mirrors' other outputs each end in a PMOS diode like the one that they feed.
vsupply vdd 0 {vdd}
iref vdd iref 20n
xbias iref ibias_det ibias_main ibias_replica ibias_feedback ibias_dac vdd 0 bias_mirrors
xload_det ibias_det ibias_det vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_main ibias_main ibias_main vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_replica ibias_replica ibias_replica vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_feedback ibias_feedback ibias_feedback vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REPLICA AT REF
* Thevenin equivalent of the extracted amplifier's replica fed by the schematic
* mirrors, from its operating point and output impedance with nothing on ref:
* 0.570 V and 142 kohm at tt, 0.608 V and 136 kohm at ss_cold, 0.522 V and
* 152 kohm at ff_hot, with 170 fF (its pole near 7 MHz). The DAC's 21 units
* then put ref at 0.576, 0.614 and 0.528 V. The corner is told by its supply.
.param ref_level = {vdd < 1.7 ? 0.608 : vdd > 1.9 ? 0.522 : 0.570}
.param ref_resistance = {vdd < 1.7 ? 136k : vdd > 1.9 ? 152k : 142k}
vreplica replica 0 {ref_level}
rreplica replica ref {ref_resistance}
creplica ref 0 170f

* AMPLIFIER OUTPUT AT THE COMPARATOR
* Its quiescent level, through its output impedance near 1 MHz (1.5 to 2.0 Mohm
* over the corners). With the clock held low the comparator does not kick.
.param output_level = {vdd < 1.7 ? 0.618 : vdd > 1.9 ? 0.528 : 0.578}
vamplifier amplifier 0 {output_level}
ramplifier amplifier amp_out 1.7Meg

* CLOCK LOW, TRIM CODES 7 8 7
* Each code is held for 20 us, because the sink's gate takes several
* microseconds to recover from the step of ref_in coupled onto it. Holds of
* 40 us moved the figure by under 0.005 LSB.
.param hold=20u edge=5n
vclock clock_source 0 0
rclock clock_source clk 1k
vtrim4 trim4_drive 0 0
vtrim3 trim3_drive 0 pwl(0 0 {hold} 0 {hold+edge} {vdig} {2*hold} {vdig} {2*hold+edge} 0)
vtrim2 trim2_drive 0 pwl(0 {vdig} {hold} {vdig} {hold+edge} 0 {2*hold} 0 {2*hold+edge} {vdig})
vtrim1 trim1_drive 0 pwl(0 {vdig} {hold} {vdig} {hold+edge} 0 {2*hold} 0 {2*hold+edge} {vdig})
vtrim0 trim0_drive 0 pwl(0 {vdig} {hold} {vdig} {hold+edge} 0 {2*hold} 0 {2*hold+edge} {vdig})
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* BLOCKS
xdac trim4 trim3 trim2 trim1 trim0 ibias_dac ref ref_in vdd 0 trim_dac
xcmp amp_out ref_in clk data vdd 0 comparator
cdata data 0 5f

.control
set num_threads=1
save ref ref_in trim0_drive
let hold = 20u
let failed = 0
let worst = 0

* CARRIES
* 7 to 8 and back from the operating point at 7, then 15 to 16 and back from
* the operating point at 15
let first = hold
let first_edge = hold + 5n
let second = 2 * hold
let second_edge = 2 * hold + 5n
let stop = 3 * hold
let pair = 1
while pair < 3
  if pair = 2
    let high = tran1.v(trim0_drive)[0]
    alter @vtrim4[pwl] = [ 0 0 $&first 0 $&first_edge $&high $&second $&high $&second_edge 0 ]
    alter @vtrim3[pwl] = [ 0 $&high $&first $&high $&first_edge 0 $&second 0 $&second_edge $&high ]
  end
  tran 50n $&stop
  let change = 1
  while change < 3
    let at = change * hold + 1u
    let sample_in = 1e99
    let sample_ref = 1e99
    meas tran sample_in find v(ref_in) at=$&at
    meas tran sample_ref find v(ref) at=$&at
    let at = (change + 1) * hold - 10n
    let final_in = 1e99
    let final_ref = 1e99
    meas tran final_in find v(ref_in) at=$&at
    meas tran final_ref find v(ref) at=$&at
    if sample_in > 1e98 or sample_ref > 1e98 or final_in > 1e98 or final_ref > 1e98
      let failed = 1
    end
    let error = (sample_in - sample_ref) - (final_in - final_ref)
    echo "pair $&pair change $&change: $&error V"
    if abs(error) > worst
      let worst = abs(error)
    end
    let change = change + 1
  end
  let pair = pair + 1
end

* MEAN STEP
* From code 7 at its operating point to code 16 at the end of its hold
let low = tran1.v(ref_in)[0] - tran1.v(ref)[0]
let at = 2 * hold - 10n
let high_in = 1e99
let high_ref = 1e99
meas tran high_in find v(ref_in) at=$&at
meas tran high_ref find v(ref) at=$&at
if high_in > 1e98 or high_ref > 1e98
  let failed = 1
end
let lsb = ((high_in - high_ref) - low) / 9

* FIGURES
if failed > 0 or lsb < 1m
  echo "Error: a measurement failed or the step is $&lsb V"
else
  let lsb_mv = lsb * 1e3
  let settle_error_lsb = worst / lsb
  echo "lsb_mv = $&lsb_mv"
  echo "settle_error_lsb = $&settle_error_lsb"
end

* COST
rusage totiter
shell tclsh $ROOT/benches/cpu_time.tcl
.endc
.end

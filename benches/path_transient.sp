Pedestal, injection, leakage and strobe timing of the path array in the receiver
.include $ROOT/spice/ortus_wake.spice
.include $ROOT/spice/ow_coil.spice
.include $ROOT/spice/ow_bench.spice

* analog core with the threshold held at code 20 by kit tie cells; the C1 and C2
* tops of path 0 carry the names of the extracted array (xpath0_top1, xpath0_top2)
xdut vdd 0 vin vmid clk_in rst_n fire low low low high low high ow_core
xtie 0 0 vdd vdd high low sky130_fd_sc_hd__conb_1
cfire fire 0 5f

* timing: vmid settles by 80 us; 48 carrier cycles leave 0.2 % of the pedestal's build-up
.param fc = 90k q = 10
.param t_ramp = 20u t_reset = {80u + 1/fc}
.param t_stop = {t_reset + 48/fc}
.csparam t_stop = {t_stop}

* quiet coil, cold end at vmid
vquiet emf vmid 0
xcoil emf vin vmid ow_coil fc={fc} q={q}

.save v(vdd) v(vin) v(vmid) v(xdut.ph0) v(xdut.phb0) v(xdut.ph1) v(xdut.strobe)
+ v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.ph5) v(xdut.ph6) v(xdut.ph7)
+ v(xdut.xpaths.xpath0_top1) v(xdut.xpaths.xpath0_top2)
.tran {tclk/100} {t_stop} 0 {tmax}

.control
set num_threads=1
set polydegree = 1
foreach khz 90 10
  if $khz eq 90
    echo "run at fc = 90 kHz"
  else
    echo "run at fc = 10 kHz"
    alterparam fc = 10k
    reset
  end
  run
  rusage traniter tranpoints
  set tran = $curplot
  let fc = 1/(8*tclk)
  let c2 = 7*0.25e-12

  * Time the last read of path 0 against the strobe
  let supply = v(vdd)[length(time) - 1]
  let low = 0.1*supply
  let high = 0.9*supply
  let t0 = t_stop - 2/fc
  meas tran read_n_off when v(xdut.ph0)=$&low fall=1 td=$&t0
  meas tran read_p_off when v(xdut.phb0)=$&high rise=1 td=$&t0
  let t1 = read_n_off - 0.3*tclk
  meas tran strobe_start when v(xdut.strobe)=$&low rise=1 td=$&t1
  let read_off = read_n_off
  if read_p_off gt read_off
    let read_off = read_p_off
  end
  let strobe_lead_ns = (strobe_start - read_off)*1e9

  * Average the pedestal on C2 of path 0 over the last carrier cycle
  let c2_above = v(xdut.xpaths.xpath0_top2) - v(vmid)
  let c1_above = v(xdut.xpaths.xpath0_top1) - v(vin)
  let t1 = t_stop - 1/fc
  meas tran pedestal_v avg c2_above from=$&t1 to=$&t_stop

  * Hold of C1 after its sample: from the fall of ph0 to the rise of ph1
  meas tran sample_end when v(xdut.ph0)=$&low fall=1 td=$&t0
  meas tran share_start when v(xdut.ph1)=$&low rise=1 td=$&sample_end
  let hold_a = sample_end + 0.1*(share_start - sample_end)
  let hold_b = share_start - 0.1*(share_start - sample_end)
  meas tran injection_v avg c1_above from=$&hold_a to=$&hold_b

  * Droop of C2 between its share (ph1) and its read (ph0), six clock periods
  meas tran share_end when v(xdut.ph1)=$&low fall=1 td=$&t0
  let droop_a = share_end + 0.5*tclk
  let droop_b = share_end + 5.5*tclk
  meas tran top2_a find v(xdut.xpaths.xpath0_top2) at=$&droop_a
  meas tran top2_b find v(xdut.xpaths.xpath0_top2) at=$&droop_b
  let droop = (top2_b - top2_a)/(droop_b - droop_a)

  let pedestal_mv = pedestal_v*1e3
  let injection_mv = injection_v*1e3
  let leak_pa = droop*c2*1e12
  set pedestal_mv = $&pedestal_mv
  set injection_mv = $&injection_mv
  set leak_pa = $&leak_pa
  set strobe_lead_ns = $&strobe_lead_ns
  let ph0 = v(xdut.ph0)
  let ph1 = v(xdut.ph1)
  let ph2 = v(xdut.ph2)
  let ph3 = v(xdut.ph3)
  let ph4 = v(xdut.ph4)
  let ph5 = v(xdut.ph5)
  let ph6 = v(xdut.ph6)
  let ph7 = v(xdut.ph7)

  * Resample the phases at 10 points per clock period for the phase check
  setplot new
  let phase_time = t_clock + tclk/10*vector(floor((t_stop - t_clock)*10/tclk) + 1)
  setscale phase_time
  let ph0 = interpolate({$tran}.ph0)
  let ph1 = interpolate({$tran}.ph1)
  let ph2 = interpolate({$tran}.ph2)
  let ph3 = interpolate({$tran}.ph3)
  let ph4 = interpolate({$tran}.ph4)
  let ph5 = interpolate({$tran}.ph5)
  let ph6 = interpolate({$tran}.ph6)
  let ph7 = interpolate({$tran}.ph7)

  * Keep the figures for the post-processing, which prints them only after the phase check
  if $khz eq 90
    wrdata phases90.txt ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
    echo "fc $&fc" > plan90.txt
    echo "tclk $&tclk" >> plan90.txt
    echo "duty $&duty" >> plan90.txt
    echo "t_clock $&t_clock" >> plan90.txt
    echo "t_reset $&t_reset" >> plan90.txt
    echo "t_stop $&t_stop" >> plan90.txt
    echo "pedestal_mv $pedestal_mv" > figures90.txt
    echo "injection_mv $injection_mv" >> figures90.txt
    echo "leak_pa $leak_pa" >> figures90.txt
    echo "strobe_lead_ns $strobe_lead_ns" >> figures90.txt
  else
    wrdata phases10.txt ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
    echo "fc $&fc" > plan10.txt
    echo "tclk $&tclk" >> plan10.txt
    echo "duty $&duty" >> plan10.txt
    echo "t_clock $&t_clock" >> plan10.txt
    echo "t_reset $&t_reset" >> plan10.txt
    echo "t_stop $&t_stop" >> plan10.txt
    echo "pedestal_mv $pedestal_mv" > figures10.txt
    echo "injection_mv $injection_mv" >> figures10.txt
    echo "leak_pa $leak_pa" >> figures10.txt
    echo "strobe_lead_ns $strobe_lead_ns" >> figures10.txt
  end
  setplot {$tran}
end
quit
.endc
.end

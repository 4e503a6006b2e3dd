furdrv saturation margins and driver overdrive through the full-scale kick-back

* Device probes name the schematic's instances, so this deck runs on the schematic only
* (signoff sim ... --schematic, make margins).
.param vdd=1.8
.param t0=1u
.include ../ip/furdrv_core.spice
.include ../ip/furdrv.spice
.include cdac.spice

.include kickback.spice

.control
set num_threads=1
save OUTP OUTN VOCM
tran 0.5n 3.1u 0 0.5n

let cm = 1000*((v(outp) + v(outn))/2 - v(vocm))
* a failed meas keeps the 1 V marker, which the check below rejects
let cm_check_mv = 1e3
meas tran cm_check_mv find cm at=0.98u > /dev/null
if abs(cm_check_mv) > 10
  echo "output common mode is $&cm_check_mv mV off VOCM: operating point rejected"
  quit 1
end
echo "cm_check_mv = $&cm_check_mv"
.endc

.include headroom.spice
.include supply_current.spice

.control
quit 0
.endc

.end

bias and rail start-up bench

* Group the bias, the regulator and its four cells on one supply
.subckt rail_system vdd en_bias ibias vddgm vcm
vmeas icgm_out icgm 0
xbias en_bias icgm_out vdd 0 bias_cgm
xrail icgm ibias en_bias vddgm 0 nbias vddgm vcm vdd 0 rail_reg
xgm1 vcm vcm out1 out1 vddgm 0 gm_nauta
xgm2 vcm vcm out2 out2 vddgm 0 gm_nauta
xgm3 vcm vcm out3 out3 vddgm 0 gm_nauta
xgm4 vcm vcm out4 out4 vddgm 0 gm_nauta
.ends

* Hold the reference on through the initial condition of the bias loop
vref sref 0 {vdd}
rref sref dref 1
iref 0 ibref 10u
xref dref dref ibref gref cref rail_system
.ic v(xref.xbias.nb)=0.7 v(xref.xbias.z)=0.2 v(xref.xbias.pb)=0.6

* Ramp the supply in 1 ns, 10 us and 1 ms, enable tied to the supply. The 10 us ramp has 1 nF of
* supply decoupling, which its ramp doesn't see: behind 1 ohm alone it stopped with a time step
* too small at slow_cold once the transconductors' nmos were widened.
vfast sfast 0 pwl(0 0 1n {vdd})
rfast sfast dfast 1
ifast 0 ibfast pwl(0 0 1n 10u)
xfast dfast dfast ibfast gfast cfast rail_system

vmid smid 0 pwl(0 0 10u {vdd})
rmid smid dmid 1
cmid_dec dmid 0 1n
imid 0 ibmid pwl(0 0 10u 10u)
xmid dmid dmid ibmid gmid cmid rail_system

vslow sslow 0 pwl(0 0 1m {vdd})
rslow sslow dslow 1
islow 0 ibslow pwl(0 0 1m 10u)
xslow dslow dslow ibslow gslow cslow rail_system

* Step the enable at 20 us with the supply up and decoupled. With the supply behind 1 ohm alone,
* ngspice stopped with a time step too small 30 ns into the step at ss, bcs, -20 C, 1.26 V.
venab senab 0 {vdd}
renab senab denab 1
cenab_dec denab 0 1n
ven en_step 0 pwl(0 0 20u 0 20.1u {vdd})
ren en_step en_in 1k
ienab 0 ibenab 10u
xenab denab en_in ibenab genab cenab rail_system

* Bring ibias 20 us after the enable, as a reference that starts late would
vlate slate 0 {vdd}
rlate slate dlate 1
clate_dec dlate 0 1n
ilate 0 iblate pwl(0 0 20u 0 20.1u 10u)
xlate dlate dlate iblate glate clate rail_system

* Run all cases at once, coarse steps for the slow ramp
.control
save i(v.xref.vmeas) i(v.xfast.vmeas) i(v.xmid.vmeas) i(v.xslow.vmeas) i(v.xenab.vmeas) i(v.xlate.vmeas)
+ gref gfast gmid gslow genab glate cref cfast cmid cslow cenab clate
tran 1u 1.1m 0 5u
echo "transient done"

* Read the settled reference
let last = length(time) - 1
let iref_wave = i(v.xref.vmeas)
let iref = iref_wave[last]
let gref_end = v(gref)[last]
let cref_end = v(cref)[last]
echo "reference: icgm $&iref A, vddgm $&gref_end V, vcm $&cref_end V"

* Compare each case with the reference at the end
let worst = 0
let iwave = i(v.xfast.vmeas)
let ierr = 100 * abs(iwave[last] / iref - 1)
let gerr = 100 * abs(v(gfast)[last] / gref_end - 1)
let cerr = 100 * abs(v(cfast)[last] / cref_end - 1)
echo "case fast: icgm error $&ierr %, vddgm error $&gerr %, vcm error $&cerr %"
let worst = worst + (ierr - worst) * (ierr gt worst)
let worst = worst + (gerr - worst) * (gerr gt worst)
let worst = worst + (cerr - worst) * (cerr gt worst)

let iwave = i(v.xmid.vmeas)
let ierr = 100 * abs(iwave[last] / iref - 1)
let gerr = 100 * abs(v(gmid)[last] / gref_end - 1)
let cerr = 100 * abs(v(cmid)[last] / cref_end - 1)
echo "case mid: icgm error $&ierr %, vddgm error $&gerr %, vcm error $&cerr %"
let worst = worst + (ierr - worst) * (ierr gt worst)
let worst = worst + (gerr - worst) * (gerr gt worst)
let worst = worst + (cerr - worst) * (cerr gt worst)

let iwave = i(v.xslow.vmeas)
let ierr = 100 * abs(iwave[last] / iref - 1)
let gerr = 100 * abs(v(gslow)[last] / gref_end - 1)
let cerr = 100 * abs(v(cslow)[last] / cref_end - 1)
echo "case slow: icgm error $&ierr %, vddgm error $&gerr %, vcm error $&cerr %"
let worst = worst + (ierr - worst) * (ierr gt worst)
let worst = worst + (gerr - worst) * (gerr gt worst)
let worst = worst + (cerr - worst) * (cerr gt worst)

let iwave = i(v.xenab.vmeas)
meas tran off_current find i(v.xenab.vmeas) at=19u
let off_icgm_na = 1e9 * abs(off_current)
let ierr = 100 * abs(iwave[last] / iref - 1)
let gerr = 100 * abs(v(genab)[last] / gref_end - 1)
let cerr = 100 * abs(v(cenab)[last] / cref_end - 1)
echo "case enab: icgm error $&ierr %, vddgm error $&gerr %, vcm error $&cerr %"
let worst = worst + (ierr - worst) * (ierr gt worst)
let worst = worst + (gerr - worst) * (gerr gt worst)
let worst = worst + (cerr - worst) * (cerr gt worst)

let iwave = i(v.xlate.vmeas)
let ierr = 100 * abs(iwave[last] / iref - 1)
let gerr = 100 * abs(v(glate)[last] / gref_end - 1)
let cerr = 100 * abs(v(clate)[last] / cref_end - 1)
echo "case late: icgm error $&ierr %, vddgm error $&gerr %, vcm error $&cerr %"
let worst = worst + (ierr - worst) * (ierr gt worst)
let worst = worst + (gerr - worst) * (gerr gt worst)
let worst = worst + (cerr - worst) * (cerr gt worst)

* Void the run when the reference itself is off
* The floors hold at every corner: a running bias sources 15 to 50 uA and the
* rail sits at 0.55 V or more, while a bias stuck off leaks nanoamperes.
if iref < 2u or gref_end < 0.3 or cref_end < 0.1
  echo "reference is stuck off"
  let worst = 1e6
end

* Void the run when the disabled bias still sources current
if off_icgm_na > 10 * iref / 1u
  echo "bias does not power down"
  let worst = 1e6
end

* Print the figure
echo "worst_error_pct = $&worst"
echo "off_icgm_na = $&off_icgm_na"
.endc
.end

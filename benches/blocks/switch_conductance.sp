Newslew input switches: on-conductance over the input range at low VIN
* Meant for the slow corner. Three copies of input_switch hold the regulation, evaluate and
* follower states with their gates at 2.3 V and then 2.2 V. Each closed switch path gets 1 mV
* across it while its node sweeps from 0 to 1.4 V, and g is its current over the voltage across it.

.param vgate=2.3 delta=1m

Vgate high 0 {vgate}
Vnode node 0 0

* regulation: fb to inp, soft-start node to inn
Xreg node node node inp_reg inn_reg 0 high 0 high ref_reg vin 0 input_switch
Vfbinp inp_reg node {delta}
Vssinn inn_reg node {delta}

* evaluate: vref to inp and to inn
Xeval 0 node node inp_eval inn_eval high 0 0 high ref_eval vin 0 input_switch
Vrefinp inp_eval node {delta}
Vrefinn inn_eval node {delta}

* follower: cal_out to inn
Xfollow 0 node node inp_follow inn_follow high 0 high 0 ref_follow vin 0 input_switch
Vcalinn inn_follow node {delta}

Vin vin 0 {vgate}

.control
set num_threads=1
foreach gate 2.3 2.2
  alterparam vgate=$gate
  reset
  dc Vnode 0 1.4 0.01
  let g_fb_inp = -1e6 * i(vfbinp) / 1m
  let g_ss_inn = -1e6 * i(vssinn) / (v(inn_reg) - v(xreg.ss))
  let g_vref_inp = -1e6 * i(vrefinp) / 1m
  let g_vref_inn = -1e6 * i(vrefinn) / 1m
  let g_calout_inn = -1e6 * i(vcalinn) / 1m
  if $gate = 2.3
    set tag = "2v3"
  else
    set tag = "2v2"
  end
  foreach path fb_inp ss_inn vref_inp vref_inn calout_inn
    meas dc at12 find g_$path at=1.2
    meas dc at13 find g_$path at=1.3
    let lowest = minimum(g_$path)
    echo "g_{$path}_{$tag} = $&at12"
    echo "g13_{$path}_{$tag} = $&at13"
    echo "gmin_{$path}_{$tag} = $&lowest"
  end
end
.endc
.end

stability: loop gain of every feedback loop in the integrators and the bias cell
* ---------------------------------------------------------------------------
* stability.sp : loop gains and phase margins of every feedback loop
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and reference
* ---------------------------------------------------------------------------
vdd1    vdd1    0  {vdd}
vdd2    vdd2    0  {vdd}
vbias   vbias   0  {vdd}
vrefs   vref    0  {vref}

* Ideal current sources stand in for the bias cell until it is connected
ib1     vbias   ibias1  2u
ir1     vbias   iref1   4u
ib2     vbias   ibias2  1u
ir2     vbias   iref2   2u

* ---------------------------------------------------------------------------
* Input held at the common mode through 1 kOhm per side
* ---------------------------------------------------------------------------
rsp     vref    vinp    1k
rsn     vref    vinn    1k

vcode0  code0   0  0
vcode1  code1   0  0
vcode2  code2   0  0
vcode3  code3   0  0

* ---------------------------------------------------------------------------
* Integrators with the resonator T-network closed
* ---------------------------------------------------------------------------
x1 vdd1 0 vinp vinn sum1p sum1n out1p out1n out2n out2p vref ibias1 iref1 code0 code1 code2 code3 integrator1
x2 vdd2 0 out1p out1n sum2p sum2n out2p out2n vref ibias2 iref2 code0 code1 code2 code3 integrator2

* Comparator input load and DAC output capacitance on the summing nodes
cl2p    out2p   0  20f
cl2n    out2n   0  20f
cd1p    sum1p   0  50f
cd1n    sum1n   0  50f
cd2p    sum2p   0  50f
cd2n    sum2n   0  50f

* ---------------------------------------------------------------------------
* Bias cell and period reference with its replica, own supply and clock
* ---------------------------------------------------------------------------
* ----------------------------------------------------------------------------
* The reference loop is broken at the OTA input by the zero-valued probes VPRB
* and IPRB inside bias; voltage and current injection are combined. The period
* loop has no DC path through the switched replica, so its margin comes from
* the overshoot after a 2 % step of the clock period, as an equivalent
* second-order phase margin.
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
Vb_dd b_vdd 0 pwl(0 0 1u {vdd})
Vb_ss b_vss 0 0
Vb_ref b_vref 0 {vref}

* ---------------------------------------------------------------- clock, period steps 2 % at 30 us
Vb_ck b_ckx 0 pwl
+ 0.000000e+00 0 2.000000e-09 {vdd} 2.441406e-07 {vdd} 2.461406e-07 0
+ 4.882813e-07 0 4.902813e-07 {vdd} 7.324219e-07 {vdd} 7.344219e-07 0
+ 9.765625e-07 0 9.785625e-07 {vdd} 1.220703e-06 {vdd} 1.222703e-06 0
+ 1.464844e-06 0 1.466844e-06 {vdd} 1.708984e-06 {vdd} 1.710984e-06 0
+ 1.953125e-06 0 1.955125e-06 {vdd} 2.197266e-06 {vdd} 2.199266e-06 0
+ 2.441406e-06 0 2.443406e-06 {vdd} 2.685547e-06 {vdd} 2.687547e-06 0
+ 2.929688e-06 0 2.931688e-06 {vdd} 3.173828e-06 {vdd} 3.175828e-06 0
+ 3.417969e-06 0 3.419969e-06 {vdd} 3.662109e-06 {vdd} 3.664109e-06 0
+ 3.906250e-06 0 3.908250e-06 {vdd} 4.150391e-06 {vdd} 4.152391e-06 0
+ 4.394531e-06 0 4.396531e-06 {vdd} 4.638672e-06 {vdd} 4.640672e-06 0
+ 4.882813e-06 0 4.884813e-06 {vdd} 5.126953e-06 {vdd} 5.128953e-06 0
+ 5.371094e-06 0 5.373094e-06 {vdd} 5.615234e-06 {vdd} 5.617234e-06 0
+ 5.859375e-06 0 5.861375e-06 {vdd} 6.103516e-06 {vdd} 6.105516e-06 0
+ 6.347656e-06 0 6.349656e-06 {vdd} 6.591797e-06 {vdd} 6.593797e-06 0
+ 6.835938e-06 0 6.837938e-06 {vdd} 7.080078e-06 {vdd} 7.082078e-06 0
+ 7.324219e-06 0 7.326219e-06 {vdd} 7.568359e-06 {vdd} 7.570359e-06 0
+ 7.812500e-06 0 7.814500e-06 {vdd} 8.056641e-06 {vdd} 8.058641e-06 0
+ 8.300781e-06 0 8.302781e-06 {vdd} 8.544922e-06 {vdd} 8.546922e-06 0
+ 8.789063e-06 0 8.791063e-06 {vdd} 9.033203e-06 {vdd} 9.035203e-06 0
+ 9.277344e-06 0 9.279344e-06 {vdd} 9.521484e-06 {vdd} 9.523484e-06 0
+ 9.765625e-06 0 9.767625e-06 {vdd} 1.000977e-05 {vdd} 1.001177e-05 0
+ 1.025391e-05 0 1.025591e-05 {vdd} 1.049805e-05 {vdd} 1.050005e-05 0
+ 1.074219e-05 0 1.074419e-05 {vdd} 1.098633e-05 {vdd} 1.098833e-05 0
+ 1.123047e-05 0 1.123247e-05 {vdd} 1.147461e-05 {vdd} 1.147661e-05 0
+ 1.171875e-05 0 1.172075e-05 {vdd} 1.196289e-05 {vdd} 1.196489e-05 0
+ 1.220703e-05 0 1.220903e-05 {vdd} 1.245117e-05 {vdd} 1.245317e-05 0
+ 1.269531e-05 0 1.269731e-05 {vdd} 1.293945e-05 {vdd} 1.294145e-05 0
+ 1.318359e-05 0 1.318559e-05 {vdd} 1.342773e-05 {vdd} 1.342973e-05 0
+ 1.367188e-05 0 1.367388e-05 {vdd} 1.391602e-05 {vdd} 1.391802e-05 0
+ 1.416016e-05 0 1.416216e-05 {vdd} 1.440430e-05 {vdd} 1.440630e-05 0
+ 1.464844e-05 0 1.465044e-05 {vdd} 1.489258e-05 {vdd} 1.489458e-05 0
+ 1.513672e-05 0 1.513872e-05 {vdd} 1.538086e-05 {vdd} 1.538286e-05 0
+ 1.562500e-05 0 1.562700e-05 {vdd} 1.586914e-05 {vdd} 1.587114e-05 0
+ 1.611328e-05 0 1.611528e-05 {vdd} 1.635742e-05 {vdd} 1.635942e-05 0
+ 1.660156e-05 0 1.660356e-05 {vdd} 1.684570e-05 {vdd} 1.684770e-05 0
+ 1.708984e-05 0 1.709184e-05 {vdd} 1.733398e-05 {vdd} 1.733598e-05 0
+ 1.757813e-05 0 1.758013e-05 {vdd} 1.782227e-05 {vdd} 1.782427e-05 0
+ 1.806641e-05 0 1.806841e-05 {vdd} 1.831055e-05 {vdd} 1.831255e-05 0
+ 1.855469e-05 0 1.855669e-05 {vdd} 1.879883e-05 {vdd} 1.880083e-05 0
+ 1.904297e-05 0 1.904497e-05 {vdd} 1.928711e-05 {vdd} 1.928911e-05 0
+ 1.953125e-05 0 1.953325e-05 {vdd} 1.977539e-05 {vdd} 1.977739e-05 0
+ 2.001953e-05 0 2.002153e-05 {vdd} 2.026367e-05 {vdd} 2.026567e-05 0
+ 2.050781e-05 0 2.050981e-05 {vdd} 2.075195e-05 {vdd} 2.075395e-05 0
+ 2.099609e-05 0 2.099809e-05 {vdd} 2.124023e-05 {vdd} 2.124223e-05 0
+ 2.148438e-05 0 2.148638e-05 {vdd} 2.172852e-05 {vdd} 2.173052e-05 0
+ 2.197266e-05 0 2.197466e-05 {vdd} 2.221680e-05 {vdd} 2.221880e-05 0
+ 2.246094e-05 0 2.246294e-05 {vdd} 2.270508e-05 {vdd} 2.270708e-05 0
+ 2.294922e-05 0 2.295122e-05 {vdd} 2.319336e-05 {vdd} 2.319536e-05 0
+ 2.343750e-05 0 2.343950e-05 {vdd} 2.368164e-05 {vdd} 2.368364e-05 0
+ 2.392578e-05 0 2.392778e-05 {vdd} 2.416992e-05 {vdd} 2.417192e-05 0
+ 2.441406e-05 0 2.441606e-05 {vdd} 2.465820e-05 {vdd} 2.466020e-05 0
+ 2.490234e-05 0 2.490434e-05 {vdd} 2.514648e-05 {vdd} 2.514848e-05 0
+ 2.539063e-05 0 2.539263e-05 {vdd} 2.563477e-05 {vdd} 2.563677e-05 0
+ 2.587891e-05 0 2.588091e-05 {vdd} 2.612305e-05 {vdd} 2.612505e-05 0
+ 2.636719e-05 0 2.636919e-05 {vdd} 2.661133e-05 {vdd} 2.661333e-05 0
+ 2.685547e-05 0 2.685747e-05 {vdd} 2.709961e-05 {vdd} 2.710161e-05 0
+ 2.734375e-05 0 2.734575e-05 {vdd} 2.758789e-05 {vdd} 2.758989e-05 0
+ 2.783203e-05 0 2.783403e-05 {vdd} 2.807617e-05 {vdd} 2.807817e-05 0
+ 2.832031e-05 0 2.832231e-05 {vdd} 2.856445e-05 {vdd} 2.856645e-05 0
+ 2.880859e-05 0 2.881059e-05 {vdd} 2.905273e-05 {vdd} 2.905473e-05 0
+ 2.929688e-05 0 2.929888e-05 {vdd} 2.954102e-05 {vdd} 2.954302e-05 0
+ 2.978516e-05 0 2.978716e-05 {vdd} 3.002930e-05 {vdd} 3.003130e-05 0
+ 3.027344e-05 0 3.027544e-05 {vdd} 3.052246e-05 {vdd} 3.052446e-05 0
+ 3.077148e-05 0 3.077348e-05 {vdd} 3.102051e-05 {vdd} 3.102251e-05 0
+ 3.126953e-05 0 3.127153e-05 {vdd} 3.151855e-05 {vdd} 3.152055e-05 0
+ 3.176758e-05 0 3.176958e-05 {vdd} 3.201660e-05 {vdd} 3.201860e-05 0
+ 3.226563e-05 0 3.226763e-05 {vdd} 3.251465e-05 {vdd} 3.251665e-05 0
+ 3.276367e-05 0 3.276567e-05 {vdd} 3.301270e-05 {vdd} 3.301470e-05 0
+ 3.326172e-05 0 3.326372e-05 {vdd} 3.351074e-05 {vdd} 3.351274e-05 0
+ 3.375977e-05 0 3.376177e-05 {vdd} 3.400879e-05 {vdd} 3.401079e-05 0
+ 3.425781e-05 0 3.425981e-05 {vdd} 3.450684e-05 {vdd} 3.450884e-05 0
+ 3.475586e-05 0 3.475786e-05 {vdd} 3.500488e-05 {vdd} 3.500688e-05 0
+ 3.525391e-05 0 3.525591e-05 {vdd} 3.550293e-05 {vdd} 3.550493e-05 0
+ 3.575195e-05 0 3.575395e-05 {vdd} 3.600098e-05 {vdd} 3.600298e-05 0
+ 3.625000e-05 0 3.625200e-05 {vdd} 3.649902e-05 {vdd} 3.650102e-05 0
+ 3.674805e-05 0 3.675005e-05 {vdd} 3.699707e-05 {vdd} 3.699907e-05 0
+ 3.724609e-05 0 3.724809e-05 {vdd} 3.749512e-05 {vdd} 3.749712e-05 0
+ 3.774414e-05 0 3.774614e-05 {vdd} 3.799316e-05 {vdd} 3.799516e-05 0
+ 3.824219e-05 0 3.824419e-05 {vdd} 3.849121e-05 {vdd} 3.849321e-05 0
+ 3.874023e-05 0 3.874223e-05 {vdd} 3.898926e-05 {vdd} 3.899126e-05 0
+ 3.923828e-05 0 3.924028e-05 {vdd} 3.948730e-05 {vdd} 3.948930e-05 0
+ 3.973633e-05 0 3.973833e-05 {vdd} 3.998535e-05 {vdd} 3.998735e-05 0
+ 4.023437e-05 0 4.023637e-05 {vdd} 4.048340e-05 {vdd} 4.048540e-05 0
+ 4.073242e-05 0 4.073442e-05 {vdd} 4.098145e-05 {vdd} 4.098345e-05 0
+ 4.123047e-05 0 4.123247e-05 {vdd} 4.147949e-05 {vdd} 4.148149e-05 0
+ 4.172852e-05 0 4.173052e-05 {vdd} 4.197754e-05 {vdd} 4.197954e-05 0
+ 4.222656e-05 0 4.222856e-05 {vdd} 4.247559e-05 {vdd} 4.247759e-05 0
+ 4.272461e-05 0 4.272661e-05 {vdd} 4.297363e-05 {vdd} 4.297563e-05 0
+ 4.322266e-05 0 4.322466e-05 {vdd} 4.347168e-05 {vdd} 4.347368e-05 0
+ 4.372070e-05 0 4.372270e-05 {vdd} 4.396973e-05 {vdd} 4.397173e-05 0
+ 4.421875e-05 0 4.422075e-05 {vdd} 4.446777e-05 {vdd} 4.446977e-05 0
+ 4.471680e-05 0 4.471880e-05 {vdd} 4.496582e-05 {vdd} 4.496782e-05 0
+ 4.521484e-05 0 4.521684e-05 {vdd} 4.546387e-05 {vdd} 4.546587e-05 0
+ 4.571289e-05 0 4.571489e-05 {vdd} 4.596191e-05 {vdd} 4.596391e-05 0
+ 4.621094e-05 0 4.621294e-05 {vdd} 4.645996e-05 {vdd} 4.646196e-05 0
+ 4.670898e-05 0 4.671098e-05 {vdd} 4.695801e-05 {vdd} 4.696001e-05 0
+ 4.720703e-05 0 4.720903e-05 {vdd} 4.745605e-05 {vdd} 4.745805e-05 0
+ 4.770508e-05 0 4.770708e-05 {vdd} 4.795410e-05 {vdd} 4.795610e-05 0
+ 4.820312e-05 0 4.820512e-05 {vdd} 4.845215e-05 {vdd} 4.845415e-05 0
+ 4.870117e-05 0 4.870317e-05 {vdd} 4.895020e-05 {vdd} 4.895220e-05 0
+ 4.919922e-05 0 4.920122e-05 {vdd} 4.944824e-05 {vdd} 4.945024e-05 0
+ 4.969727e-05 0 4.969927e-05 {vdd} 4.994629e-05 {vdd} 4.994829e-05 0
+ 5.019531e-05 0 5.019731e-05 {vdd} 5.044434e-05 {vdd} 5.044634e-05 0
+ 5.069336e-05 0 5.069536e-05 {vdd} 5.094238e-05 {vdd} 5.094438e-05 0
+ 5.119141e-05 0 5.119341e-05 {vdd} 5.144043e-05 {vdd} 5.144243e-05 0
+ 5.168945e-05 0 5.169145e-05 {vdd} 5.193848e-05 {vdd} 5.194048e-05 0
+ 5.218750e-05 0 5.218950e-05 {vdd} 5.243652e-05 {vdd} 5.243852e-05 0
+ 5.268555e-05 0 5.268755e-05 {vdd} 5.293457e-05 {vdd} 5.293657e-05 0
+ 5.318359e-05 0 5.318559e-05 {vdd} 5.343262e-05 {vdd} 5.343462e-05 0
+ 5.368164e-05 0 5.368364e-05 {vdd} 5.393066e-05 {vdd} 5.393266e-05 0
+ 5.417969e-05 0 5.418169e-05 {vdd} 5.442871e-05 {vdd} 5.443071e-05 0
+ 5.467773e-05 0 5.467973e-05 {vdd} 5.492676e-05 {vdd} 5.492876e-05 0
+ 5.517578e-05 0 5.517778e-05 {vdd} 5.542480e-05 {vdd} 5.542680e-05 0
+ 5.567383e-05 0 5.567583e-05 {vdd} 5.592285e-05 {vdd} 5.592485e-05 0
+ 5.617187e-05 0 5.617387e-05 {vdd} 5.642090e-05 {vdd} 5.642290e-05 0
+ 5.666992e-05 0 5.667192e-05 {vdd} 5.691895e-05 {vdd} 5.692095e-05 0
+ 5.716797e-05 0 5.716997e-05 {vdd} 5.741699e-05 {vdd} 5.741899e-05 0
+ 5.766602e-05 0 5.766802e-05 {vdd} 5.791504e-05 {vdd} 5.791704e-05 0
+ 5.816406e-05 0 5.816606e-05 {vdd} 5.841309e-05 {vdd} 5.841509e-05 0
+ 5.866211e-05 0 5.866411e-05 {vdd} 5.891113e-05 {vdd} 5.891313e-05 0
+ 5.916016e-05 0 5.916216e-05 {vdd} 5.940918e-05 {vdd} 5.941118e-05 0
+ 5.965820e-05 0 5.966020e-05 {vdd} 5.990723e-05 {vdd} 5.990923e-05 0
+ 6.015625e-05 0 6.015825e-05 {vdd} 6.040527e-05 {vdd} 6.040727e-05 0
+ 6.065430e-05 0 6.065630e-05 {vdd} 6.090332e-05 {vdd} 6.090532e-05 0
+ 6.115234e-05 0 6.115434e-05 {vdd} 6.140137e-05 {vdd} 6.140337e-05 0
+ 6.165039e-05 0 6.165239e-05 {vdd} 6.189941e-05 {vdd} 6.190141e-05 0
+ 6.214844e-05 0 6.215044e-05 {vdd} 6.239746e-05 {vdd} 6.239946e-05 0
+ 6.264648e-05 0 6.264848e-05 {vdd} 6.289551e-05 {vdd} 6.289751e-05 0
+ 6.314453e-05 0 6.314653e-05 {vdd} 6.339355e-05 {vdd} 6.339555e-05 0
+ 6.364258e-05 0 6.364458e-05 {vdd} 6.389160e-05 {vdd} 6.389360e-05 0
+ 6.414062e-05 0 6.414262e-05 {vdd} 6.438965e-05 {vdd} 6.439165e-05 0
+ 6.463867e-05 0 6.464067e-05 {vdd} 6.488770e-05 {vdd} 6.488970e-05 0
+ 6.513672e-05 0 6.513872e-05 {vdd} 6.538574e-05 {vdd} 6.538774e-05 0
+ 6.563477e-05 0 6.563677e-05 {vdd} 6.588379e-05 {vdd} 6.588579e-05 0
+ 6.613281e-05 0 6.613481e-05 {vdd} 6.638184e-05 {vdd} 6.638384e-05 0
+ 6.663086e-05 0 6.663286e-05 {vdd} 6.687988e-05 {vdd} 6.688188e-05 0
+ 6.712891e-05 0 6.713091e-05 {vdd} 6.737793e-05 {vdd} 6.737993e-05 0
+ 6.762695e-05 0 6.762895e-05 {vdd} 6.787598e-05 {vdd} 6.787798e-05 0
+ 6.812500e-05 0 6.812700e-05 {vdd} 6.837402e-05 {vdd} 6.837602e-05 0
+ 6.862305e-05 0 6.862505e-05 {vdd} 6.887207e-05 {vdd} 6.887407e-05 0
+ 6.912109e-05 0 6.912309e-05 {vdd} 6.937012e-05 {vdd} 6.937212e-05 0
+ 6.961914e-05 0 6.962114e-05 {vdd} 6.986816e-05 {vdd} 6.987016e-05 0
Rb_ck b_ckx b_clk 200
Vb_en b_en 0 pwl(0 0 1u 0 1.002u {vdd})
Vb_rdy b_ready 0 0
Vb_c0 b_code0 0 0
Vb_c1 b_code1 0 {vdd}
Vb_c2 b_code2 0 {vdd}
Vb_c3 b_code3 0 0
Vb_d b_d 0 0
Vb_db b_db 0 {vdd}

* ---------------------------------------------------------------- cells
xbb b_vdd b_vss b_vref b_clk b_en b_ready b_code0 b_code1 b_code2 b_code3 b_ifp b_ibias1 b_ibias2 b_iref1 b_iref2 b_irefd b_iramp b_tune b_trk bias
xbd b_vdd b_vss b_clk b_d b_db b_vref b_irefd b_iramp b_ifp b_trk b_vref b_vref b_vref b_vref shaped_dac
Xb_L1 b_ibias1 b_ibias1 b_vss b_vss sky130_fd_pr__nfet_01v8 W=2 L=2
Xb_L2 b_ibias2 b_ibias2 b_vss b_vss sky130_fd_pr__nfet_01v8 W=1 L=2
Xb_L3 b_iref1 b_iref1 b_vss b_vss sky130_fd_pr__nfet_01v8 W=4 L=2
Xb_L4 b_iref2 b_iref2 b_vss b_vss sky130_fd_pr__nfet_01v8 W=2 L=2

* operating point guesses, so that op does not settle on the zero-current state
.nodeset v(xbb.vbn)=0.45 v(xbb.vbp)=1.2 v(xbb.oa)=0.85 v(xbb.fb)=0.9 v(xbb.ita)=0.45

.control
set num_threads=1
save x1.ap x1.an out1p out1n x2.ap x2.an out2p out2n v.x1.vprobep#branch v.x1.vproben#branch v.x2.vprobep#branch v.x2.vproben#branch vdd1

op
let vsup = v(vdd1)
set hi = "$&vsup"
set lo = 0

* Each loop is broken at the OTA output by the cell's own probes and measured
* twice, with voltage and then current injection, and the two are combined as
* T = (Tv*Ti - 1)/(Tv + Ti + 2), which keeps the loading on both sides of the
* break. The ac plots are numbered by run order, so acN below is fixed.

* ---------------------------------------------------------------------------
* int1 differential loop, code 0
* ---------------------------------------------------------------------------
alter vcode0 dc = $lo
alter vcode1 dc = $lo
alter vcode2 dc = $lo
alter vcode3 dc = $lo
alter @v.x1.vprobep[acmag] = 1
alter @v.x1.vproben[acmag] = 1
alter @v.x1.vproben[acphase] = 180
ac dec 40 10 1g
let tv = -(v(x1.ap) - v(x1.an))/(v(out1p) - v(out1n))
alter @v.x1.vprobep[acmag] = 0
alter @v.x1.vproben[acmag] = 0
alter @i.x1.iprobep[acmag] = 1
alter @i.x1.iproben[acmag] = 1
alter @i.x1.iproben[acphase] = 180
ac dec 40 10 1g
let ip = i(v.x1.vprobep) - i(v.x1.vproben)
let ti = -ip/(ip + 2)
alter @i.x1.iprobep[acmag] = 0
alter @i.x1.iproben[acmag] = 0
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = abs(t)
let tph = cph(t)*180/pi
meas ac fc when tmag = 1 fall = last
meas ac phc find tph at = fc
let pm_int1_dm_code0_deg = 180 + phc
let fc_mhz = fc/1e6
let t0 = db(tmag[0])
meas ac thf max tmag from = 2e7 to = 1e9
let thf_db = db(thf)
echo "pm_int1_dm_code0_deg = $&pm_int1_dm_code0_deg"
set pmv1 = "$&pm_int1_dm_code0_deg"
echo "pm_int1_dm_code0_crossover_mhz = $&fc_mhz"
echo "loop_int1_dm_code0_dc_gain_db = $&t0"
echo "loop_int1_dm_code0_hf_peak_db = $&thf_db"

* ---------------------------------------------------------------------------
* int1 differential loop, code 15
* ---------------------------------------------------------------------------
alter vcode0 dc = $hi
alter vcode1 dc = $hi
alter vcode2 dc = $hi
alter vcode3 dc = $hi
alter @v.x1.vprobep[acmag] = 1
alter @v.x1.vproben[acmag] = 1
alter @v.x1.vproben[acphase] = 180
ac dec 40 10 1g
let tv = -(v(x1.ap) - v(x1.an))/(v(out1p) - v(out1n))
alter @v.x1.vprobep[acmag] = 0
alter @v.x1.vproben[acmag] = 0
alter @i.x1.iprobep[acmag] = 1
alter @i.x1.iproben[acmag] = 1
alter @i.x1.iproben[acphase] = 180
ac dec 40 10 1g
let ip = i(v.x1.vprobep) - i(v.x1.vproben)
let ti = -ip/(ip + 2)
alter @i.x1.iprobep[acmag] = 0
alter @i.x1.iproben[acmag] = 0
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tmag = abs(t)
let tph = cph(t)*180/pi
meas ac fc when tmag = 1 fall = last
meas ac phc find tph at = fc
let pm_int1_dm_code15_deg = 180 + phc
let fc_mhz = fc/1e6
let t0 = db(tmag[0])
meas ac thf max tmag from = 2e7 to = 1e9
let thf_db = db(thf)
echo "pm_int1_dm_code15_deg = $&pm_int1_dm_code15_deg"
set pmv2 = "$&pm_int1_dm_code15_deg"
echo "pm_int1_dm_code15_crossover_mhz = $&fc_mhz"
echo "loop_int1_dm_code15_dc_gain_db = $&t0"
echo "loop_int1_dm_code15_hf_peak_db = $&thf_db"

* ---------------------------------------------------------------------------
* int1 common-mode loop, code 6
* ---------------------------------------------------------------------------
alter vcode0 dc = $lo
alter vcode1 dc = $hi
alter vcode2 dc = $hi
alter vcode3 dc = $lo
alter @v.x1.vprobep[acmag] = 1
alter @v.x1.vproben[acmag] = 1
alter @v.x1.vproben[acphase] = 0
ac dec 40 10 1g
let tv = -(v(x1.ap) + v(x1.an))/(v(out1p) + v(out1n))
alter @v.x1.vprobep[acmag] = 0
alter @v.x1.vproben[acmag] = 0
alter @i.x1.iprobep[acmag] = 1
alter @i.x1.iproben[acmag] = 1
alter @i.x1.iproben[acphase] = 0
ac dec 40 10 1g
let ip = i(v.x1.vprobep) + i(v.x1.vproben)
let ti = -ip/(ip + 2)
alter @i.x1.iprobep[acmag] = 0
alter @i.x1.iproben[acmag] = 0
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tmag = abs(t)
let tph = cph(t)*180/pi
meas ac fc when tmag = 1 fall = last
meas ac phc find tph at = fc
let pm_int1_cm_code6_deg = 180 + phc
let fc_mhz = fc/1e6
let t0 = db(tmag[0])
meas ac thf max tmag from = 2e7 to = 1e9
let thf_db = db(thf)
echo "pm_int1_cm_code6_deg = $&pm_int1_cm_code6_deg"
set pmv3 = "$&pm_int1_cm_code6_deg"
echo "pm_int1_cm_code6_crossover_mhz = $&fc_mhz"
echo "loop_int1_cm_code6_dc_gain_db = $&t0"
echo "loop_int1_cm_code6_hf_peak_db = $&thf_db"

* ---------------------------------------------------------------------------
* int2 differential loop, code 0
* ---------------------------------------------------------------------------
alter vcode0 dc = $lo
alter vcode1 dc = $lo
alter vcode2 dc = $lo
alter vcode3 dc = $lo
alter @v.x2.vprobep[acmag] = 1
alter @v.x2.vproben[acmag] = 1
alter @v.x2.vproben[acphase] = 180
ac dec 40 10 1g
let tv = -(v(x2.ap) - v(x2.an))/(v(out2p) - v(out2n))
alter @v.x2.vprobep[acmag] = 0
alter @v.x2.vproben[acmag] = 0
alter @i.x2.iprobep[acmag] = 1
alter @i.x2.iproben[acmag] = 1
alter @i.x2.iproben[acphase] = 180
ac dec 40 10 1g
let ip = i(v.x2.vprobep) - i(v.x2.vproben)
let ti = -ip/(ip + 2)
alter @i.x2.iprobep[acmag] = 0
alter @i.x2.iproben[acmag] = 0
let t = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let tmag = abs(t)
let tph = cph(t)*180/pi
meas ac fc when tmag = 1 fall = last
meas ac phc find tph at = fc
let pm_int2_dm_code0_deg = 180 + phc
let fc_mhz = fc/1e6
let t0 = db(tmag[0])
meas ac thf max tmag from = 2e7 to = 1e9
let thf_db = db(thf)
echo "pm_int2_dm_code0_deg = $&pm_int2_dm_code0_deg"
set pmv4 = "$&pm_int2_dm_code0_deg"
echo "pm_int2_dm_code0_crossover_mhz = $&fc_mhz"
echo "loop_int2_dm_code0_dc_gain_db = $&t0"
echo "loop_int2_dm_code0_hf_peak_db = $&thf_db"

* ---------------------------------------------------------------------------
* int2 differential loop, code 15
* ---------------------------------------------------------------------------
alter vcode0 dc = $hi
alter vcode1 dc = $hi
alter vcode2 dc = $hi
alter vcode3 dc = $hi
alter @v.x2.vprobep[acmag] = 1
alter @v.x2.vproben[acmag] = 1
alter @v.x2.vproben[acphase] = 180
ac dec 40 10 1g
let tv = -(v(x2.ap) - v(x2.an))/(v(out2p) - v(out2n))
alter @v.x2.vprobep[acmag] = 0
alter @v.x2.vproben[acmag] = 0
alter @i.x2.iprobep[acmag] = 1
alter @i.x2.iproben[acmag] = 1
alter @i.x2.iproben[acphase] = 180
ac dec 40 10 1g
let ip = i(v.x2.vprobep) - i(v.x2.vproben)
let ti = -ip/(ip + 2)
alter @i.x2.iprobep[acmag] = 0
alter @i.x2.iproben[acmag] = 0
let t = (ac9.tv*ti - 1)/(ac9.tv + ti + 2)
let tmag = abs(t)
let tph = cph(t)*180/pi
meas ac fc when tmag = 1 fall = last
meas ac phc find tph at = fc
let pm_int2_dm_code15_deg = 180 + phc
let fc_mhz = fc/1e6
let t0 = db(tmag[0])
meas ac thf max tmag from = 2e7 to = 1e9
let thf_db = db(thf)
echo "pm_int2_dm_code15_deg = $&pm_int2_dm_code15_deg"
set pmv5 = "$&pm_int2_dm_code15_deg"
echo "pm_int2_dm_code15_crossover_mhz = $&fc_mhz"
echo "loop_int2_dm_code15_dc_gain_db = $&t0"
echo "loop_int2_dm_code15_hf_peak_db = $&thf_db"

* ---------------------------------------------------------------------------
* int2 common-mode loop, code 6
* ---------------------------------------------------------------------------
alter vcode0 dc = $lo
alter vcode1 dc = $hi
alter vcode2 dc = $hi
alter vcode3 dc = $lo
alter @v.x2.vprobep[acmag] = 1
alter @v.x2.vproben[acmag] = 1
alter @v.x2.vproben[acphase] = 0
ac dec 40 10 1g
let tv = -(v(x2.ap) + v(x2.an))/(v(out2p) + v(out2n))
alter @v.x2.vprobep[acmag] = 0
alter @v.x2.vproben[acmag] = 0
alter @i.x2.iprobep[acmag] = 1
alter @i.x2.iproben[acmag] = 1
alter @i.x2.iproben[acphase] = 0
ac dec 40 10 1g
let ip = i(v.x2.vprobep) + i(v.x2.vproben)
let ti = -ip/(ip + 2)
alter @i.x2.iprobep[acmag] = 0
alter @i.x2.iproben[acmag] = 0
let t = (ac11.tv*ti - 1)/(ac11.tv + ti + 2)
let tmag = abs(t)
let tph = cph(t)*180/pi
meas ac fc when tmag = 1 fall = last
meas ac phc find tph at = fc
let pm_int2_cm_code6_deg = 180 + phc
let fc_mhz = fc/1e6
let t0 = db(tmag[0])
meas ac thf max tmag from = 2e7 to = 1e9
let thf_db = db(thf)
echo "pm_int2_cm_code6_deg = $&pm_int2_cm_code6_deg"
set pmv6 = "$&pm_int2_cm_code6_deg"
echo "pm_int2_cm_code6_crossover_mhz = $&fc_mhz"
echo "loop_int2_cm_code6_dc_gain_db = $&t0"
echo "loop_int2_cm_code6_hf_peak_db = $&thf_db"

* smallest margin

let pm_all = vector(6)
let pm_all[0] = $pmv1
let pm_all[1] = $pmv2
let pm_all[2] = $pmv3
let pm_all[3] = $pmv4
let pm_all[4] = $pmv5
let pm_all[5] = $pmv6
let pm_integrators_deg = vecmin(pm_all)
echo "pm_integrators_deg = $&pm_integrators_deg"
set pmint = $&pm_integrators_deg

* ---------------------------------------------------------------------------
* Bias loops
* ---------------------------------------------------------------------------
save all
set num_threads=1

* ---------------------------------------------------------------- reference loop, Middlebrook
* hold the supply at its final value for op and ac
tran 10n 1.2u 0 uic
let vsup = v(b_vdd)[length(v(b_vdd)) - 1]
set vsup = $&vsup
alter @vb_dd[pwl] = [ 0 $vsup 1 $vsup ]
op
let iref_ua = 1e6*v(xbb.fb)/225e3
alter @v.xbb.vprb[acmag] = 1
ac dec 20 1k 200meg
let tv = -v(xbb.fb)/v(xbb.fbg)
alter @v.xbb.vprb[acmag] = 0
alter @i.xbb.iprb[acmag] = 1
ac dec 20 1k 200meg
let iy = i(v.xbb.vprb)
let ti = iy/(1 + iy)
let tv = ac1.tv
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tmag = db(tloop)
let tph = 180*cph(tloop)/pi
meas ac fc when tmag=0 fall=1
meas ac phc find tph at=fc
let pm_ref_deg = 180 + phc
let fc_ref_khz = fc/1e3
set pmref = $&pm_ref_deg
set fcref = $&fc_ref_khz
alter @i.xbb.iprb[acmag] = 0
alter @vb_dd[pwl] = [ 0 0 1u $vsup ]

* ---------------------------------------------------------------- period loop, clock-period step
* The replica end value ifp jumps up with the longer period and the loop pulls
* it back to vref; the undershoot below vref against the jump is the overshoot.
save v(b_ifp) v(xbb.gn) v(b_vref)
tran 20n 62u 0 uic
meas tran e0 avg v(b_ifp) from=20u to=30u
meas tran emax max v(b_ifp) from=30u to=40u
meas tran emin min v(b_ifp) from=30u to=62u
meas tran e1 avg v(b_ifp) from=54u to=62u
let over = (e1 - emin)/(emax - e1)
let period_overshoot_pct = 100*over
let overc = (over + 1e-4 + abs(over - 1e-4))/2
let lnos = ln(overc)
let zeta = -lnos/sqrt(pi^2 + lnos^2)
let pm_period_deg = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))

let pm_ref_deg = $pmref
let pm_bias_deg = (pm_ref_deg + pm_period_deg - abs(pm_ref_deg - pm_period_deg))/2
let pm_int = $pmint
let phase_margin_deg = (pm_bias_deg + pm_int - abs(pm_bias_deg - pm_int))/2
echo "pm_ref_deg = $pmref"
echo "fc_ref_khz = $fcref"

* The step response only means something if the loop had settled before the
* step and the replica end value jumped up; otherwise no margin is printed.
let settled = abs(e0 - v(b_vref)[0]) lt 0.01*v(b_vref)[0]
let jumped = emax - e0 gt 0.005*v(b_vref)[0]
if settled & jumped
  echo "period_overshoot_pct = $&period_overshoot_pct"
  echo "pm_period_deg = $&pm_period_deg"
  echo "phase_margin_deg = $&phase_margin_deg"
else
  echo "period loop not settled before the clock step: no margin figure"
end
.endc
.end

* behavioural oscillator and divider for the loop's first closure and the settling run
* the phase is f0*time plus an integrated excess phase, so the integrator holds a small
* number and the tolerances on it stay tight
.subckt osc_behav VCTRL P N FB VDD VSS f0=2.4g kvco=720meg v0=0.35 ratio=9.6 theta=0.25 sharp=8
Bx 0 x I={kvco}*(v(VCTRL)-{v0})
Cx x 0 1
Rx x 0 1e15
Bp P VSS V=v(VDD)/2*(1+tanh({sharp}*sin(2*pi*({f0}*time+v(x)+0.25))))
Bn N VSS V=v(VDD)/2*(1-tanh({sharp}*sin(2*pi*({f0}*time+v(x)+0.25))))
Bfb FB VSS V=v(VDD)/2*(1+tanh({sharp}*sin(2*pi*(({f0}*time+v(x))/{ratio}-{theta}))))
Cgate VCTRL VSS 0.1f
.ends osc_behav

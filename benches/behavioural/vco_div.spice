* Behavioural oscillator and divide-by-32, fitted to the vco and div32 benches at one corner.
* f(vctrl) = f0 + k1*x + k2*x^2 + k3*x^3 with x = vctrl - 0.9, in Hz; cvar is the oscillator's
* capacitance on vctrl. The deck starts the divider's phase by .ic on nodes cos and sin.
.subckt vco_div_behavioural vctrl div vdd vss f0=3.2e9 k1=150e6 k2=0 k3=0 cvar=1.2p

* varactor load on vctrl
Cvar vctrl vss {cvar}

* divider phase as a unit vector turning at f/32. An unbounded phase node would be solved
* only to reltol of its size, which wrecks the edges after a few hundred cycles.
Ccos cos vss 1p
Csin sin vss 1p
Bcos vss cos I={1e-12*(-rate(v(vctrl))*v(sin) + 1e8*(1 - v(cos)**2 - v(sin)**2)*v(cos))}
Bsin vss sin I={1e-12*(rate(v(vctrl))*v(cos) + 1e8*(1 - v(cos)**2 - v(sin)**2)*v(sin))}
.func rate(v) {2*3.141592653589793*(f0 + k1*(v-0.9) + k2*(v-0.9)**2 + k3*(v-0.9)**3)/32}

* soft square wave (about 0.4 ns edges), squared up by kit cells for a real output stage
Bsquare square vss V={vdd/2*(1 + tanh(4*v(sin)))}
Rsource square square_r 200
Xdrive1 square_r vss vss vdd vdd div_n sky130_fd_sc_hd__inv_2
Xdrive2 div_n vss vss vdd vdd div sky130_fd_sc_hd__inv_4
Cw_div_n div_n vss 2f
.ends vco_div_behavioural

* ------------------------------------------------------------------------------
* coil.spice    lumped coils, Q of 8 at 2.45 GHz, and values
* ------------------------------------------------------------------------------

* coil values
.param ind_lg  = 5.6n
.param ind_ls  = 0.55n
.param ind_ld  = 0.643n
.param ind_lsm = 1.5n
.param ind_llo = 6n
.param k_llo   = 0.7

.subckt coil a b ind=1n

* series loss carries DC too
Lcoil  a    mid  {ind}
Rloss  mid  b    {6.2831853*2.45e9*ind/8}

.ends coil

.subckt coil_tap a b tap ind=1n k=0.7

* Each half's self inductance is ind/(1+k), so that each side sees ind in the
* differential mode, while the common mode sees ind (1-k)/(1+k) and stays off
* resonance at RF and at twice the LO.
La    a    ma   {ind/(1+k)}
Lb    mb   b    {ind/(1+k)}
Kab   La   Lb   {k}
Ra    ma   tap  {6.2831853*2.45e9*ind/8}
Rb    mb   tap  {6.2831853*2.45e9*ind/8}

.ends coil_tap

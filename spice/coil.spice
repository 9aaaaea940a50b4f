* ------------------------------------------------------------------------------
* coil.spice    lumped coil, Q of 8 at 2.45 GHz, and coil values
* ------------------------------------------------------------------------------

* coil values
.param ind_lg  = 5.6n
.param ind_ls  = 0.55n
.param ind_ld  = 0.643n
.param ind_lsm = 1.5n
.param ind_llo = 6n

.subckt coil a b ind=1n

* series loss carries DC too
Lcoil  a    mid  {ind}
Rloss  mid  b    {6.2831853*2.45e9*ind/8}

.ends coil

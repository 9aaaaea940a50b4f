# Injector: model bins of multi-finger devices in plain ngspice runs

**Seen.** A plain ngspice run of the LNA chain at ff_cold aborted with a BSIM4 fatal error (u0 and pclm negative in nshort_model.16) on a 6 um series nfet drawn as two fingers. The same plain runs gave M1 4.50 mA at tt with vb_lna at 0.765 V, where signoff gives 3.75 mA.

**Cause.** signoff starts ngspice with ngbehavior=hsa. Without it, ngspice chose the model bin of a multi-finger device from its total width (the 5 to 7 um bin for 6 um in two fingers), and the ff parameters of that bin fall out of range at this geometry. With hsa the bin follows the finger width, so a 100-finger device carries the current of 100 single fingers, and without it that is not so.

**Fix.** The injector's design runs were repeated with signoff's ngspice settings (ngbehavior=hsa, norefvalue, ng_nomodcheck, numdgt=10, one thread), and the noise figures from them agree with signoff sim to the digits printed. The injector uses no 6 um two-finger device.

**Run.** A single operating point of a 500 um, 100-finger nfet against 100 single 5 um fingers at tt agrees to 1e-8 with hsa and differs by 21% without it. The injector_nf bench under signoff at ff_cold runs to completion.

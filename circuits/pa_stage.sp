* pa_stage: class-D output pair, sg13_lv at minimum length
.subckt pa_stage GP GN D VDDPA VSSPA VSS

* Diffusion for even ng with 4u fingers and shared drains (z1 = 0.34u outer, z2 = 0.38u inner stripes).
* Drain: ng/2 stripes of z2, so ad = W*z2/2 and pd = W + ng*z2.
* Source: two outer z1 stripes and ng/2-1 inner z2 stripes, so as = (W/ng)*(2*z1 + (ng-2)/2*z2)
* and ps = 2*((W/ng)*(ng/2+1) + 2*z1 + (ng-2)/2*z2).

* Wp/Wn near 1.94 gives the least Ron*Cd. The first cut set Ron = (Rn+Rp)/2 to 3.6 ohm at
* slow_cold, and the pair is 1.15 times that for the 90-degree null, in 4.6u fingers.
XMN D GN VSSPA VSS sg13_lv_nmos w=404.8u l=0.13u ng=88 as=78.292p ad=76.912p ps=448.04u pd=438.24u
XMP D GP VDDPA VDDPA sg13_lv_pmos w=782u l=0.13u ng=170 as=149.96p ad=148.58p ps=856.4u pd=846.6u
.ends pa_stage

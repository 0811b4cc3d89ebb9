* Rest levels of the channel for Newton's first step, at the supply nearest the run's,
* written by make rest-levels from the review bench rest_levels at ss_hot, tt, ff_cold, commit 5297726; do not edit
.nodeset v(ib_int)={vdd < 1.71 ? 0.80045 : vdd < 1.89 ? 0.7966 : 0.79705}
.nodeset v(ib_rep)={vdd < 1.71 ? 0.69917 : vdd < 1.89 ? 0.70446 : 0.71635}
.nodeset v(ib_servo)={vdd < 1.71 ? 0.66033 : vdd < 1.89 ? 0.6719 : 0.69252}
.nodeset v(ib_x1)={vdd < 1.71 ? 0.66033 : vdd < 1.89 ? 0.6719 : 0.69252}
.nodeset v(ib_x8)={vdd < 1.71 ? 0.71504 : vdd < 1.89 ? 0.72072 : 0.73416}
.nodeset v(in)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.3}
.nodeset v(int)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.30002 : 0.30005}
.nodeset v(iref)={vdd < 1.71 ? 0.76342 : vdd < 1.89 ? 0.76398 : 0.77155}
.nodeset v(pmt)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.3}
.nodeset v(sum)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.3}
.nodeset v(term)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.3}
.nodeset v(term_mid)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.3}
.nodeset v(vcm)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.3}
.nodeset v(vcm_source)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.3}
.nodeset v(vdd)={vdd < 1.71 ? 1.6188 : vdd < 1.89 ? 1.7988 : 1.9787}
.nodeset v(vdd_source)={vdd < 1.71 ? 1.62 : vdd < 1.89 ? 1.8 : 1.98}
.nodeset v(vref1)={vdd < 1.71 ? 0.8 : vdd < 1.89 ? 0.8 : 0.8}
.nodeset v(vref1_source)={vdd < 1.71 ? 0.8 : vdd < 1.89 ? 0.8 : 0.8}
.nodeset v(vref8)={vdd < 1.71 ? 0.4111 : vdd < 1.89 ? 0.4111 : 0.4111}
.nodeset v(vref8_source)={vdd < 1.71 ? 0.4111 : vdd < 1.89 ? 0.4111 : 0.4111}
.nodeset v(vtau)={vdd < 1.71 ? 0.35 : vdd < 1.89 ? 0.35 : 0.35}
.nodeset v(vtau_source)={vdd < 1.71 ? 0.35 : vdd < 1.89 ? 0.35 : 0.35}
.nodeset v(x1)={vdd < 1.71 ? 1.2993 : vdd < 1.89 ? 1.3 : 1.3006}
.nodeset v(x8)={vdd < 1.71 ? 1.3001 : vdd < 1.89 ? 1.2999 : 1.2997}
.nodeset v(xbias.pgate)={vdd < 1.71 ? 0.87248 : vdd < 1.89 ? 1.0495 : 1.216}
.nodeset v(xcore.vg)={vdd < 1.71 ? 1.2349 : vdd < 1.89 ? 1.154 : 1.0862}
.nodeset v(xcore.xamp_cm)={vdd < 1.71 ? 0 : vdd < 1.89 ? 0 : 0}
.nodeset v(xcore.xamp_d1)={vdd < 1.71 ? 0.89167 : vdd < 1.89 ? 0.87854 : 0.86466}
.nodeset v(xcore.xamp_e1)={vdd < 1.71 ? 1.0488 : vdd < 1.89 ? 1.259 : 1.4894}
.nodeset v(xcore.xamp_e2)={vdd < 1.71 ? 0.99244 : vdd < 1.89 ? 1.22 : 1.4577}
.nodeset v(xcore.xamp_ef)={vdd < 1.71 ? 1.3691 : vdd < 1.89 ? 1.5624 : 1.7609}
.nodeset v(xcore.xamp_f1)={vdd < 1.71 ? 0.46531 : vdd < 1.89 ? 0.40389 : 0.33081}
.nodeset v(xcore.xamp_f2)={vdd < 1.71 ? 0.46117 : vdd < 1.89 ? 0.40123 : 0.32891}
.nodeset v(xcore.xamp_gn)={vdd < 1.71 ? 0.63216 : vdd < 1.89 ? 0.64545 : 0.66174}
.nodeset v(xcore.xamp_gp)={vdd < 1.71 ? 1.0348 : vdd < 1.89 ? 1.1928 : 1.3383}
.nodeset v(xcore.xamp_nbc)={vdd < 1.71 ? 1.199 : vdd < 1.89 ? 1.1391 : 1.0754}
.nodeset v(xcore.xamp_pb)={vdd < 1.71 ? 0.86115 : vdd < 1.89 ? 1.0408 : 1.2094}
.nodeset v(xcore.xamp_pbc)={vdd < 1.71 ? 0.3638 : vdd < 1.89 ? 0.61007 : 0.84823}
.nodeset v(xcore.xamp_pbf)={vdd < 1.71 ? 0.78195 : vdd < 1.89 ? 0.97103 : 1.1503}
.nodeset v(xcore.xamp_pbl)={vdd < 1.71 ? 1.0226 : vdd < 1.89 ? 1.1928 : 1.3484}
.nodeset v(xcore.xamp_rn)={vdd < 1.71 ? 0.64221 : vdd < 1.89 ? 0.64397 : 0.64936}
.nodeset v(xcore.xamp_rp)={vdd < 1.71 ? 1.0725 : vdd < 1.89 ? 1.2393 : 1.3894}
.nodeset v(xcore.xamp_tail)={vdd < 1.71 ? 1.1137 : vdd < 1.89 ? 1.1387 : 1.1683}
.nodeset v(xcore.xamp_vbn2)={vdd < 1.71 ? 1.3197 : vdd < 1.89 ? 1.3217 : 1.3332}
.nodeset v(xcore.xamp_vbp2)={vdd < 1.71 ? 0.66023 : vdd < 1.89 ? 0.82656 : 0.95896}
.nodeset v(xcore.xclamp_d)={vdd < 1.71 ? 0.59714 : vdd < 1.89 ? 0.61845 : 0.63565}
.nodeset v(xcore.xclamp_e)={vdd < 1.71 ? 1.5891 : vdd < 1.89 ? 1.7745 : 1.9646}
.nodeset v(xcore.xclamp_g)={vdd < 1.71 ? 0.059806 : vdd < 1.89 ? 0.069309 : 0.07953}
.nodeset v(xcore.xclamp_nb)={vdd < 1.71 ? 0.8431 : vdd < 1.89 ? 0.88839 : 0.93432}
.nodeset v(xcore.xclamp_pb)={vdd < 1.71 ? 0.42929 : vdd < 1.89 ? 0.5093 : 0.58573}
.nodeset v(xcore.xclamp_tail)={vdd < 1.71 ? 1.0625 : vdd < 1.89 ? 1.1667 : 1.2789}
.nodeset v(xcore.xclamp_vl)={vdd < 1.71 ? 0.058415 : vdd < 1.89 ? 0.068917 : 0.079478}
.nodeset v(xcore.xfb_lg)={vdd < 1.71 ? 1.2349 : vdd < 1.89 ? 1.154 : 1.0862}
.nodeset v(xcore.xfb_lk1)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.3}
.nodeset v(xcore.xfb_lk10)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.30002 : 0.30004}
.nodeset v(xcore.xfb_lk2)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.30001}
.nodeset v(xcore.xfb_lk3)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.30001 : 0.30001}
.nodeset v(xcore.xfb_lk4)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.30001 : 0.30002}
.nodeset v(xcore.xfb_lk5)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.30001 : 0.30002}
.nodeset v(xcore.xfb_lk6)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.30001 : 0.30002}
.nodeset v(xcore.xfb_lk7)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.30002 : 0.30003}
.nodeset v(xcore.xfb_lk8)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.30002 : 0.30003}
.nodeset v(xcore.xfb_lk9)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.30002 : 0.30004}
.nodeset v(xcore.xrep_drep)={vdd < 1.71 ? 0.34996 : vdd < 1.89 ? 0.34995 : 0.34994}
.nodeset v(xcore.xrep_pb)={vdd < 1.71 ? 0.66002 : vdd < 1.89 ? 0.75723 : 0.8401}
.nodeset v(xcore.xrep_ptau)={vdd < 1.71 ? 0.55702 : vdd < 1.89 ? 0.66041 : 0.75306}
.nodeset v(xcore.xrep_rp1)={vdd < 1.71 ? 0.3451 : vdd < 1.89 ? 0.34497 : 0.34471}
.nodeset v(xcore.xrep_rp10)={vdd < 1.71 ? 0.30426 : vdd < 1.89 ? 0.30417 : 0.304}
.nodeset v(xcore.xrep_rp2)={vdd < 1.71 ? 0.34031 : vdd < 1.89 ? 0.34009 : 0.33966}
.nodeset v(xcore.xrep_rp3)={vdd < 1.71 ? 0.3356 : vdd < 1.89 ? 0.33531 : 0.33476}
.nodeset v(xcore.xrep_rp4)={vdd < 1.71 ? 0.33094 : vdd < 1.89 ? 0.33062 : 0.33001}
.nodeset v(xcore.xrep_rp5)={vdd < 1.71 ? 0.32635 : vdd < 1.89 ? 0.32602 : 0.3254}
.nodeset v(xcore.xrep_rp6)={vdd < 1.71 ? 0.32182 : vdd < 1.89 ? 0.3215 : 0.32091}
.nodeset v(xcore.xrep_rp7)={vdd < 1.71 ? 0.31735 : vdd < 1.89 ? 0.31706 : 0.31653}
.nodeset v(xcore.xrep_rp8)={vdd < 1.71 ? 0.31294 : vdd < 1.89 ? 0.31269 : 0.31225}
.nodeset v(xcore.xrep_rp9)={vdd < 1.71 ? 0.30857 : vdd < 1.89 ? 0.30839 : 0.30808}
.nodeset v(xcore.xrep_tail)={vdd < 1.71 ? 0.83669 : vdd < 1.89 ? 0.86178 : 0.90766}
.nodeset v(xcore.xrep_x)={vdd < 1.71 ? 0.47086 : vdd < 1.89 ? 0.50506 : 0.5482}
.nodeset v(xcore.xrep_y)={vdd < 1.71 ? 0.46575 : vdd < 1.89 ? 0.49921 : 0.5421}
.nodeset v(xnet.tap)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.3}
.nodeset v(xnet.xr1.rb)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.3}
.nodeset v(xnet.xr2.rb)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.3}
.nodeset v(xservo.cs)={vdd < 1.71 ? 0.88944 : vdd < 1.89 ? 0.89343 : 0.90821}
.nodeset v(xservo.g)={vdd < 1.71 ? 0.67558 : vdd < 1.89 ? 0.70228 : 0.73864}
.nodeset v(xservo.n)={vdd < 1.71 ? 1.5919 : vdd < 1.89 ? 1.7698 : 1.9406}
.nodeset v(xservo.na)={vdd < 1.71 ? 0.35764 : vdd < 1.89 ? 0.40504 : 0.46448}
.nodeset v(xservo.nc)={vdd < 1.71 ? 0.35764 : vdd < 1.89 ? 0.40506 : 0.46452}
.nodeset v(xservo.nd)={vdd < 1.71 ? 0.30529 : vdd < 1.89 ? 0.2638 : 0.21796}
.nodeset v(xservo.nf)={vdd < 1.71 ? 0.29848 : vdd < 1.89 ? 0.2605 : 0.21534}
.nodeset v(xservo.ng)={vdd < 1.71 ? 0.29848 : vdd < 1.89 ? 0.26052 : 0.21536}
.nodeset v(xservo.nh)={vdd < 1.71 ? 0.30493 : vdd < 1.89 ? 0.26389 : 0.21826}
.nodeset v(xservo.pbn)={vdd < 1.71 ? 0.77125 : vdd < 1.89 ? 0.8506 : 0.91192}
.nodeset v(xservo.pd)={vdd < 1.71 ? 0.82735 : vdd < 1.89 ? 0.90625 : 0.95916}
.nodeset v(xservo.tail)={vdd < 1.71 ? 0.78167 : vdd < 1.89 ? 0.833 : 0.90526}
.nodeset v(xservo.vf)={vdd < 1.71 ? 0.28719 : vdd < 1.89 ? 0.2891 : 0.29239}
.nodeset v(xservo.xra.rb)={vdd < 1.71 ? 0.29926 : vdd < 1.89 ? 0.29937 : 0.29956}
.nodeset v(xservo.xrb.rb)={vdd < 1.71 ? 0.29996 : vdd < 1.89 ? 0.29997 : 0.29998}
.nodeset v(xx1.d1)={vdd < 1.71 ? 0.94121 : vdd < 1.89 ? 1.1112 : 1.268}
.nodeset v(xx1.inv)={vdd < 1.71 ? 0.79964 : vdd < 1.89 ? 0.80003 : 0.8003}
.nodeset v(xx1.n1)={vdd < 1.71 ? 0.91298 : vdd < 1.89 ? 1.1134 : 1.2919}
.nodeset v(xx1.nb1)={vdd < 1.71 ? 0.66033 : vdd < 1.89 ? 0.6719 : 0.69252}
.nodeset v(xx1.nb2)={vdd < 1.71 ? 0.66033 : vdd < 1.89 ? 0.6719 : 0.69252}
.nodeset v(xx1.nb3)={vdd < 1.71 ? 0.66033 : vdd < 1.89 ? 0.6719 : 0.69252}
.nodeset v(xx1.nb4)={vdd < 1.71 ? 0.66033 : vdd < 1.89 ? 0.6719 : 0.69252}
.nodeset v(xx1.nf1)={vdd < 1.71 ? 1.0495 : vdd < 1.89 ? 1.05 : 1.0504}
.nodeset v(xx1.ng)={vdd < 1.71 ? 0.66033 : vdd < 1.89 ? 0.6719 : 0.69252}
.nodeset v(xx1.ni1)={vdd < 1.71 ? 0.54982 : vdd < 1.89 ? 0.55003 : 0.55017}
.nodeset v(xx1.nz)={vdd < 1.71 ? 0.91298 : vdd < 1.89 ? 1.1134 : 1.2919}
.nodeset v(xx1.tail)={vdd < 1.71 ? 0.28292 : vdd < 1.89 ? 0.27344 : 0.25549}
.nodeset v(xx1.xrb1.rb)={vdd < 1.71 ? 0.66033 : vdd < 1.89 ? 0.6719 : 0.69252}
.nodeset v(xx1.xrb2.rb)={vdd < 1.71 ? 0.66033 : vdd < 1.89 ? 0.6719 : 0.69252}
.nodeset v(xx1.xrb3.rb)={vdd < 1.71 ? 0.66033 : vdd < 1.89 ? 0.6719 : 0.69252}
.nodeset v(xx1.xrb4.rb)={vdd < 1.71 ? 0.66033 : vdd < 1.89 ? 0.6719 : 0.69252}
.nodeset v(xx1.xrb5.rb)={vdd < 1.71 ? 0.66033 : vdd < 1.89 ? 0.6719 : 0.69252}
.nodeset v(xx1.xrf1.rb)={vdd < 1.71 ? 1.0456 : vdd < 1.89 ? 1.046 : 1.0462}
.nodeset v(xx1.xrf2.rb)={vdd < 1.71 ? 1.2954 : vdd < 1.89 ? 1.296 : 1.2963}
.nodeset v(xx1.xri1.rb)={vdd < 1.71 ? 0.54598 : vdd < 1.89 ? 0.54602 : 0.54594}
.nodeset v(xx1.xri2.rb)={vdd < 1.71 ? 0.7958 : vdd < 1.89 ? 0.79602 : 0.79607}
.nodeset v(xx1.xrz.rb)={vdd < 1.71 ? 0.91298 : vdd < 1.89 ? 1.1134 : 1.2919}
.nodeset v(xx8.d1)={vdd < 1.71 ? 0.67048 : vdd < 1.89 ? 0.68176 : 0.69996}
.nodeset v(xx8.inv)={vdd < 1.71 ? 0.41112 : vdd < 1.89 ? 0.41112 : 0.41112}
.nodeset v(xx8.n1)={vdd < 1.71 ? 0.67197 : vdd < 1.89 ? 0.68318 : 0.70142}
.nodeset v(xx8.nf1)={vdd < 1.71 ? 0.52224 : vdd < 1.89 ? 0.52221 : 0.52219}
.nodeset v(xx8.nf2)={vdd < 1.71 ? 0.63336 : vdd < 1.89 ? 0.63331 : 0.63326}
.nodeset v(xx8.nf3)={vdd < 1.71 ? 0.74448 : vdd < 1.89 ? 0.7444 : 0.74433}
.nodeset v(xx8.nf4)={vdd < 1.71 ? 0.8556 : vdd < 1.89 ? 0.85549 : 0.8554}
.nodeset v(xx8.nf5)={vdd < 1.71 ? 0.96672 : vdd < 1.89 ? 0.96659 : 0.96648}
.nodeset v(xx8.nf6)={vdd < 1.71 ? 1.0778 : vdd < 1.89 ? 1.0777 : 1.0775}
.nodeset v(xx8.nf7)={vdd < 1.71 ? 1.189 : vdd < 1.89 ? 1.1888 : 1.1886}
.nodeset v(xx8.nz)={vdd < 1.71 ? 0.67197 : vdd < 1.89 ? 0.68318 : 0.70142}
.nodeset v(xx8.pb)={vdd < 1.71 ? 0.56533 : vdd < 1.89 ? 0.67076 : 0.76455}
.nodeset v(xx8.tail)={vdd < 1.71 ? 1.0954 : vdd < 1.89 ? 1.1362 : 1.1866}
.nodeset v(xx8.xrf1.rb)={vdd < 1.71 ? 0.52053 : vdd < 1.89 ? 0.52043 : 0.52031}
.nodeset v(xx8.xrf2.rb)={vdd < 1.71 ? 0.63165 : vdd < 1.89 ? 0.63152 : 0.63138}
.nodeset v(xx8.xrf3.rb)={vdd < 1.71 ? 0.74277 : vdd < 1.89 ? 0.74262 : 0.74245}
.nodeset v(xx8.xrf4.rb)={vdd < 1.71 ? 0.85389 : vdd < 1.89 ? 0.85371 : 0.85352}
.nodeset v(xx8.xrf5.rb)={vdd < 1.71 ? 0.96501 : vdd < 1.89 ? 0.96481 : 0.96459}
.nodeset v(xx8.xrf6.rb)={vdd < 1.71 ? 1.0761 : vdd < 1.89 ? 1.0759 : 1.0757}
.nodeset v(xx8.xrf7.rb)={vdd < 1.71 ? 1.1873 : vdd < 1.89 ? 1.187 : 1.1867}
.nodeset v(xx8.xrf8.rb)={vdd < 1.71 ? 1.2984 : vdd < 1.89 ? 1.2981 : 1.2978}
.nodeset v(xx8.xri1.rb)={vdd < 1.71 ? 0.40941 : vdd < 1.89 ? 0.40934 : 0.40924}
.nodeset v(xx8.xrz.rb)={vdd < 1.71 ? 0.67197 : vdd < 1.89 ? 0.68318 : 0.70142}

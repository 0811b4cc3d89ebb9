* Rest levels of the channel for Newton's first step, at the supply nearest the run's,
* written by make rest-levels from the review bench rest_levels at ss_hot, tt, ff_cold, commit 20c36c3; do not edit
.nodeset v(ib_int)={vdd < 1.71 ? 0.79966 : vdd < 1.89 ? 0.79454 : 0.79418}
.nodeset v(ib_rep)={vdd < 1.71 ? 0.69828 : vdd < 1.89 ? 0.70274 : 0.7141}
.nodeset v(ib_servo)={vdd < 1.71 ? 0.65965 : vdd < 1.89 ? 0.67065 : 0.69088}
.nodeset v(ib_x1)={vdd < 1.71 ? 0.65965 : vdd < 1.89 ? 0.67065 : 0.69088}
.nodeset v(ib_x8)={vdd < 1.71 ? 0.71433 : vdd < 1.89 ? 0.71927 : 0.73222}
.nodeset v(in)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.3}
.nodeset v(int)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.30002 : 0.30005}
.nodeset v(iref)={vdd < 1.71 ? 0.72669 : vdd < 1.89 ? 0.7276 : 0.73433}
.nodeset v(pmt)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.3}
.nodeset v(sum)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.3}
.nodeset v(term)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.3}
.nodeset v(term_mid)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.3}
.nodeset v(vcm)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.3}
.nodeset v(vcm_source)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.3}
.nodeset v(vdd)={vdd < 1.71 ? 1.6189 : vdd < 1.89 ? 1.7988 : 1.9787}
.nodeset v(vdd_source)={vdd < 1.71 ? 1.62 : vdd < 1.89 ? 1.8 : 1.98}
.nodeset v(vref1)={vdd < 1.71 ? 0.8 : vdd < 1.89 ? 0.8 : 0.8}
.nodeset v(vref1_source)={vdd < 1.71 ? 0.8 : vdd < 1.89 ? 0.8 : 0.8}
.nodeset v(vref8)={vdd < 1.71 ? 0.4111 : vdd < 1.89 ? 0.4111 : 0.4111}
.nodeset v(vref8_source)={vdd < 1.71 ? 0.4111 : vdd < 1.89 ? 0.4111 : 0.4111}
.nodeset v(vtau)={vdd < 1.71 ? 0.35 : vdd < 1.89 ? 0.35 : 0.34999}
.nodeset v(vtau_source)={vdd < 1.71 ? 0.35 : vdd < 1.89 ? 0.35 : 0.35}
.nodeset v(x1)={vdd < 1.71 ? 1.2993 : vdd < 1.89 ? 1.3 : 1.3006}
.nodeset v(x8)={vdd < 1.71 ? 1.3001 : vdd < 1.89 ? 1.2999 : 1.2997}
.nodeset v(xbias.pgate)={vdd < 1.71 ? 0.8526 : vdd < 1.89 ? 1.0281 : 1.1938}
.nodeset v(xcore.vg)={vdd < 1.71 ? 1.2301 : vdd < 1.89 ? 1.1435 : 1.0716}
.nodeset v(xcore.xamp_cm)={vdd < 1.71 ? 0 : vdd < 1.89 ? 0 : 0}
.nodeset v(xcore.xamp_d1)={vdd < 1.71 ? 0.89055 : vdd < 1.89 ? 0.87563 : 0.86073}
.nodeset v(xcore.xamp_e1)={vdd < 1.71 ? 1.0495 : vdd < 1.89 ? 1.2622 : 1.4941}
.nodeset v(xcore.xamp_e2)={vdd < 1.71 ? 0.99367 : vdd < 1.89 ? 1.2235 : 1.4626}
.nodeset v(xcore.xamp_ef)={vdd < 1.71 ? 1.3697 : vdd < 1.89 ? 1.5639 : 1.7632}
.nodeset v(xcore.xamp_f1)={vdd < 1.71 ? 0.46413 : vdd < 1.89 ? 0.40058 : 0.32651}
.nodeset v(xcore.xamp_f2)={vdd < 1.71 ? 0.46003 : vdd < 1.89 ? 0.39796 : 0.32465}
.nodeset v(xcore.xamp_gn)={vdd < 1.71 ? 0.63174 : vdd < 1.89 ? 0.64426 : 0.66012}
.nodeset v(xcore.xamp_gp)={vdd < 1.71 ? 1.0352 : vdd < 1.89 ? 1.194 : 1.3402}
.nodeset v(xcore.xamp_nbc)={vdd < 1.71 ? 1.1973 : vdd < 1.89 ? 1.1344 : 1.0691}
.nodeset v(xcore.xamp_pb)={vdd < 1.71 ? 0.86205 : vdd < 1.89 ? 1.0433 : 1.213}
.nodeset v(xcore.xamp_pbc)={vdd < 1.71 ? 0.3658 : vdd < 1.89 ? 0.61553 : 0.85599}
.nodeset v(xcore.xamp_pbf)={vdd < 1.71 ? 0.78305 : vdd < 1.89 ? 0.97402 : 1.1547}
.nodeset v(xcore.xamp_pbl)={vdd < 1.71 ? 1.0231 : vdd < 1.89 ? 1.1943 : 1.3505}
.nodeset v(xcore.xamp_rn)={vdd < 1.71 ? 0.6417 : vdd < 1.89 ? 0.64255 : 0.64735}
.nodeset v(xcore.xamp_rp)={vdd < 1.71 ? 1.073 : vdd < 1.89 ? 1.2405 : 1.3913}
.nodeset v(xcore.xamp_tail)={vdd < 1.71 ? 1.1131 : vdd < 1.89 ? 1.137 : 1.1659}
.nodeset v(xcore.xamp_vbn2)={vdd < 1.71 ? 1.3189 : vdd < 1.89 ? 1.3194 : 1.33}
.nodeset v(xcore.xamp_vbp2)={vdd < 1.71 ? 0.66114 : vdd < 1.89 ? 0.82904 : 0.96255}
.nodeset v(xcore.xclamp_d)={vdd < 1.71 ? 0.59714 : vdd < 1.89 ? 0.61845 : 0.63565}
.nodeset v(xcore.xclamp_e)={vdd < 1.71 ? 1.5891 : vdd < 1.89 ? 1.7745 : 1.9646}
.nodeset v(xcore.xclamp_g)={vdd < 1.71 ? 0.059806 : vdd < 1.89 ? 0.06931 : 0.079532}
.nodeset v(xcore.xclamp_nb)={vdd < 1.71 ? 0.84311 : vdd < 1.89 ? 0.88839 : 0.93433}
.nodeset v(xcore.xclamp_pb)={vdd < 1.71 ? 0.4293 : vdd < 1.89 ? 0.50932 : 0.58576}
.nodeset v(xcore.xclamp_tail)={vdd < 1.71 ? 1.0625 : vdd < 1.89 ? 1.1667 : 1.2789}
.nodeset v(xcore.xclamp_vl)={vdd < 1.71 ? 0.058415 : vdd < 1.89 ? 0.068918 : 0.07948}
.nodeset v(xcore.xfb_lg)={vdd < 1.71 ? 1.2301 : vdd < 1.89 ? 1.1435 : 1.0716}
.nodeset v(xcore.xfb_lk1)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.3}
.nodeset v(xcore.xfb_lk10)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.30002 : 0.30004}
.nodeset v(xcore.xfb_lk2)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.30001}
.nodeset v(xcore.xfb_lk3)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.30001 : 0.30001}
.nodeset v(xcore.xfb_lk4)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.30001 : 0.30002}
.nodeset v(xcore.xfb_lk5)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.30001 : 0.30002}
.nodeset v(xcore.xfb_lk6)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.30001 : 0.30003}
.nodeset v(xcore.xfb_lk7)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.30002 : 0.30003}
.nodeset v(xcore.xfb_lk8)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.30002 : 0.30003}
.nodeset v(xcore.xfb_lk9)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.30002 : 0.30004}
.nodeset v(xcore.xrep_drep)={vdd < 1.71 ? 0.29978 : vdd < 1.89 ? 0.29982 : 0.29985}
.nodeset v(xcore.xrep_ms1)={vdd < 1.71 ? 0.054986 : vdd < 1.89 ? 0.047852 : 0.039413}
.nodeset v(xcore.xrep_pb)={vdd < 1.71 ? 0.66066 : vdd < 1.89 ? 0.75846 : 0.84166}
.nodeset v(xcore.xrep_rp1)={vdd < 1.71 ? 0.34513 : vdd < 1.89 ? 0.34502 : 0.34478}
.nodeset v(xcore.xrep_rp10)={vdd < 1.71 ? 0.30408 : vdd < 1.89 ? 0.30402 : 0.30389}
.nodeset v(xcore.xrep_rp2)={vdd < 1.71 ? 0.34034 : vdd < 1.89 ? 0.34014 : 0.33973}
.nodeset v(xcore.xrep_rp3)={vdd < 1.71 ? 0.33561 : vdd < 1.89 ? 0.33535 : 0.33483}
.nodeset v(xcore.xrep_rp4)={vdd < 1.71 ? 0.33094 : vdd < 1.89 ? 0.33064 : 0.33007}
.nodeset v(xcore.xrep_rp5)={vdd < 1.71 ? 0.32633 : vdd < 1.89 ? 0.32602 : 0.32544}
.nodeset v(xcore.xrep_rp6)={vdd < 1.71 ? 0.32177 : vdd < 1.89 ? 0.32148 : 0.32093}
.nodeset v(xcore.xrep_rp7)={vdd < 1.71 ? 0.31727 : vdd < 1.89 ? 0.31701 : 0.31652}
.nodeset v(xcore.xrep_rp8)={vdd < 1.71 ? 0.31283 : vdd < 1.89 ? 0.31262 : 0.31222}
.nodeset v(xcore.xrep_rp9)={vdd < 1.71 ? 0.30843 : vdd < 1.89 ? 0.30829 : 0.30801}
.nodeset v(xcore.xrep_tail)={vdd < 1.71 ? 0.78622 : vdd < 1.89 ? 0.81069 : 0.85614}
.nodeset v(xcore.xrep_vgr)={vdd < 1.71 ? 1.2613 : vdd < 1.89 ? 1.1718 : 1.0975}
.nodeset v(xcore.xrep_x)={vdd < 1.71 ? 0.44114 : vdd < 1.89 ? 0.47897 : 0.52516}
.nodeset v(xcore.xrep_y)={vdd < 1.71 ? 0.46546 : vdd < 1.89 ? 0.49851 : 0.54115}
.nodeset v(xnet.tap)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.3}
.nodeset v(xnet.xr1.rb)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.3}
.nodeset v(xnet.xr2.rb)={vdd < 1.71 ? 0.3 : vdd < 1.89 ? 0.3 : 0.3}
.nodeset v(xservo.cs)={vdd < 1.71 ? 0.88876 : vdd < 1.89 ? 0.8923 : 0.90675}
.nodeset v(xservo.g)={vdd < 1.71 ? 0.6752 : vdd < 1.89 ? 0.70161 : 0.73775}
.nodeset v(xservo.n)={vdd < 1.71 ? 1.5919 : vdd < 1.89 ? 1.7698 : 1.9405}
.nodeset v(xservo.na)={vdd < 1.71 ? 0.35722 : vdd < 1.89 ? 0.4043 : 0.46356}
.nodeset v(xservo.nc)={vdd < 1.71 ? 0.35722 : vdd < 1.89 ? 0.40433 : 0.4636}
.nodeset v(xservo.nd)={vdd < 1.71 ? 0.30505 : vdd < 1.89 ? 0.26333 : 0.21731}
.nodeset v(xservo.nf)={vdd < 1.71 ? 0.29821 : vdd < 1.89 ? 0.26004 : 0.21469}
.nodeset v(xservo.ng)={vdd < 1.71 ? 0.29821 : vdd < 1.89 ? 0.26006 : 0.21472}
.nodeset v(xservo.nh)={vdd < 1.71 ? 0.30469 : vdd < 1.89 ? 0.26344 : 0.21762}
.nodeset v(xservo.pbn)={vdd < 1.71 ? 0.77186 : vdd < 1.89 ? 0.85171 : 0.9133}
.nodeset v(xservo.pd)={vdd < 1.71 ? 0.8279 : vdd < 1.89 ? 0.90734 : 0.96057}
.nodeset v(xservo.tail)={vdd < 1.71 ? 0.7813 : vdd < 1.89 ? 0.83228 : 0.90419}
.nodeset v(xservo.vf)={vdd < 1.71 ? 0.28715 : vdd < 1.89 ? 0.28911 : 0.29242}
.nodeset v(xservo.xra.rb)={vdd < 1.71 ? 0.29926 : vdd < 1.89 ? 0.29937 : 0.29956}
.nodeset v(xservo.xrb.rb)={vdd < 1.71 ? 0.29996 : vdd < 1.89 ? 0.29997 : 0.29998}
.nodeset v(xx1.d1)={vdd < 1.71 ? 0.9424 : vdd < 1.89 ? 1.1134 : 1.2711}
.nodeset v(xx1.inv)={vdd < 1.71 ? 0.79964 : vdd < 1.89 ? 0.80003 : 0.8003}
.nodeset v(xx1.n1)={vdd < 1.71 ? 0.91447 : vdd < 1.89 ? 1.1159 : 1.2951}
.nodeset v(xx1.nb1)={vdd < 1.71 ? 0.65965 : vdd < 1.89 ? 0.67065 : 0.69088}
.nodeset v(xx1.nb2)={vdd < 1.71 ? 0.65965 : vdd < 1.89 ? 0.67065 : 0.69088}
.nodeset v(xx1.nb3)={vdd < 1.71 ? 0.65965 : vdd < 1.89 ? 0.67065 : 0.69088}
.nodeset v(xx1.nb4)={vdd < 1.71 ? 0.65965 : vdd < 1.89 ? 0.67065 : 0.69088}
.nodeset v(xx1.nf1)={vdd < 1.71 ? 1.0495 : vdd < 1.89 ? 1.05 : 1.0504}
.nodeset v(xx1.ng)={vdd < 1.71 ? 0.65965 : vdd < 1.89 ? 0.67065 : 0.69088}
.nodeset v(xx1.ni1)={vdd < 1.71 ? 0.54982 : vdd < 1.89 ? 0.55003 : 0.55018}
.nodeset v(xx1.nz)={vdd < 1.71 ? 0.91447 : vdd < 1.89 ? 1.1159 : 1.2951}
.nodeset v(xx1.tail)={vdd < 1.71 ? 0.28336 : vdd < 1.89 ? 0.27426 : 0.25657}
.nodeset v(xx1.xrb1.rb)={vdd < 1.71 ? 0.65965 : vdd < 1.89 ? 0.67065 : 0.69088}
.nodeset v(xx1.xrb2.rb)={vdd < 1.71 ? 0.65965 : vdd < 1.89 ? 0.67065 : 0.69088}
.nodeset v(xx1.xrb3.rb)={vdd < 1.71 ? 0.65965 : vdd < 1.89 ? 0.67065 : 0.69088}
.nodeset v(xx1.xrb4.rb)={vdd < 1.71 ? 0.65965 : vdd < 1.89 ? 0.67065 : 0.69088}
.nodeset v(xx1.xrb5.rb)={vdd < 1.71 ? 0.65965 : vdd < 1.89 ? 0.67065 : 0.69088}
.nodeset v(xx1.xrf1.rb)={vdd < 1.71 ? 1.0456 : vdd < 1.89 ? 1.046 : 1.0462}
.nodeset v(xx1.xrf2.rb)={vdd < 1.71 ? 1.2954 : vdd < 1.89 ? 1.296 : 1.2963}
.nodeset v(xx1.xri1.rb)={vdd < 1.71 ? 0.54598 : vdd < 1.89 ? 0.54602 : 0.54594}
.nodeset v(xx1.xri2.rb)={vdd < 1.71 ? 0.7958 : vdd < 1.89 ? 0.79602 : 0.79607}
.nodeset v(xx1.xrz.rb)={vdd < 1.71 ? 0.91447 : vdd < 1.89 ? 1.1159 : 1.2951}
.nodeset v(xx8.d1)={vdd < 1.71 ? 0.66981 : vdd < 1.89 ? 0.68041 : 0.69814}
.nodeset v(xx8.inv)={vdd < 1.71 ? 0.41112 : vdd < 1.89 ? 0.41112 : 0.41112}
.nodeset v(xx8.n1)={vdd < 1.71 ? 0.67133 : vdd < 1.89 ? 0.68185 : 0.6996}
.nodeset v(xx8.nf1)={vdd < 1.71 ? 0.52224 : vdd < 1.89 ? 0.52221 : 0.52219}
.nodeset v(xx8.nf2)={vdd < 1.71 ? 0.63336 : vdd < 1.89 ? 0.63331 : 0.63326}
.nodeset v(xx8.nf3)={vdd < 1.71 ? 0.74448 : vdd < 1.89 ? 0.7444 : 0.74433}
.nodeset v(xx8.nf4)={vdd < 1.71 ? 0.8556 : vdd < 1.89 ? 0.85549 : 0.8554}
.nodeset v(xx8.nf5)={vdd < 1.71 ? 0.96672 : vdd < 1.89 ? 0.96659 : 0.96647}
.nodeset v(xx8.nf6)={vdd < 1.71 ? 1.0778 : vdd < 1.89 ? 1.0777 : 1.0775}
.nodeset v(xx8.nf7)={vdd < 1.71 ? 1.189 : vdd < 1.89 ? 1.1888 : 1.1886}
.nodeset v(xx8.nz)={vdd < 1.71 ? 0.67133 : vdd < 1.89 ? 0.68185 : 0.6996}
.nodeset v(xx8.pb)={vdd < 1.71 ? 0.56607 : vdd < 1.89 ? 0.67225 : 0.76651}
.nodeset v(xx8.tail)={vdd < 1.71 ? 1.0948 : vdd < 1.89 ? 1.1351 : 1.1851}
.nodeset v(xx8.xrf1.rb)={vdd < 1.71 ? 0.52054 : vdd < 1.89 ? 0.52043 : 0.52031}
.nodeset v(xx8.xrf2.rb)={vdd < 1.71 ? 0.63166 : vdd < 1.89 ? 0.63152 : 0.63138}
.nodeset v(xx8.xrf3.rb)={vdd < 1.71 ? 0.74278 : vdd < 1.89 ? 0.74262 : 0.74245}
.nodeset v(xx8.xrf4.rb)={vdd < 1.71 ? 0.8539 : vdd < 1.89 ? 0.85371 : 0.85352}
.nodeset v(xx8.xrf5.rb)={vdd < 1.71 ? 0.96502 : vdd < 1.89 ? 0.96481 : 0.96459}
.nodeset v(xx8.xrf6.rb)={vdd < 1.71 ? 1.0761 : vdd < 1.89 ? 1.0759 : 1.0757}
.nodeset v(xx8.xrf7.rb)={vdd < 1.71 ? 1.1873 : vdd < 1.89 ? 1.187 : 1.1867}
.nodeset v(xx8.xrf8.rb)={vdd < 1.71 ? 1.2984 : vdd < 1.89 ? 1.2981 : 1.2978}
.nodeset v(xx8.xri1.rb)={vdd < 1.71 ? 0.40941 : vdd < 1.89 ? 0.40934 : 0.40924}
.nodeset v(xx8.xrz.rb)={vdd < 1.71 ? 0.67133 : vdd < 1.89 ? 0.68185 : 0.6996}

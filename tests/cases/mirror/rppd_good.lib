* rppd as the kit's card draws it
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 mm_ok=1 b=0 ps=0.18e-6 trise=0 m=1 sw_et=0
+weff=w+0.006e-6
+leff=(b+1)*l+(2/kappa*weff+ps)*b

NR1 1 bn 2 dt res_rppd L=leff W=weff m=m
+sw_mman=1
+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))' ; number of standard deviations for rsh
+nsmm_w='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'   ; number of standard deviations for w
+nsmm_l='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'   ; number of standard deviations for l

.model res_rppd r3_cmc
+rsh=rsh_rppd
+smm_rsh=1.5 ; relative standard deviation for rsh [%]
+smm_w=0.01  ; absolute standard deviation for w [um]
+smm_l=0.01  ; absolute standard deviation for l [um]

.ends rppd

* rppd card whose draws scale with effective sizes
.subckt rppd 1 2 bn
.param w=0.5e-6 l=0.5e-6 b=0 m=1
+postsim=0
+weff=w+0.006e-6
+rzspec=35e-6
+rz=rzspec/w-(postsim>0)*rqrc/w
NR1 1 bn 2 dt res_rppd L=l W=weff m=m
+c1=1 c2=1
.model res_rppd r3_cmc
+rsh=rsh_rppd
+xw=0.006
+rc=rz
+smm_rsh=1.5 ; relative standard deviation for rsh [%]
+smm_w=0.01
+smm_l=0.01
+sw_mmgeo=1
.ends rppd

* ---------------------------------------------------------------------------
* vref_dac.sp        VREF DAC with one tap per slicer
* ---------------------------------------------------------------------------
.subckt vref_dac ce0 ce1 ce2 ce3 ce4 ce5 co0 co1 co2 co3 co4 co5 vref_e vref_o
+ vddq vdd vss

Xladder vddq vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17
+ t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36
+ t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55
+ t56 t57 t58 t59 t60 t61 t62 t63 vref_ladder

Xmux_e t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38
+ t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57
+ t58 t59 t60 t61 t62 t63 ce0 ce1 ce2 ce3 ce4 ce5 vref_e vdd vss vref_mux

Xmux_o t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38
+ t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57
+ t58 t59 t60 t61 t62 t63 co0 co1 co2 co3 co4 co5 vref_o vdd vss vref_mux

.ends vref_dac

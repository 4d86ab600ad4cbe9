* ---------------------------------------------------------------------------
* vref_mux.sp        64:1 VREF tap selector with decoupling
* ---------------------------------------------------------------------------
.subckt vref_mux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17
+ t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36
+ t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55
+ t56 t57 t58 t59 t60 t61 t62 t63 c0 c1 c2 c3 c4 c5 vref vdd vss

* ---------------------------------------------------------------------------
* Code complements
* ---------------------------------------------------------------------------
Nib0p     cb0  c0  vdd vdd pmos_lvt l=20n nfin=2   $ 2 fins: the code is static
Nib0n     cb0  c0  vss vss nmos_lvt l=20n nfin=2
Nib1p     cb1  c1  vdd vdd pmos_lvt l=20n nfin=2
Nib1n     cb1  c1  vss vss nmos_lvt l=20n nfin=2
Nib2p     cb2  c2  vdd vdd pmos_lvt l=20n nfin=2
Nib2n     cb2  c2  vss vss nmos_lvt l=20n nfin=2
Nib3p     cb3  c3  vdd vdd pmos_lvt l=20n nfin=2
Nib3n     cb3  c3  vss vss nmos_lvt l=20n nfin=2
Nib4p     cb4  c4  vdd vdd pmos_lvt l=20n nfin=2
Nib4n     cb4  c4  vss vss nmos_lvt l=20n nfin=2
Nib5p     cb5  c5  vdd vdd pmos_lvt l=20n nfin=2
Nib5n     cb5  c5  vss vss nmos_lvt l=20n nfin=2

* ---------------------------------------------------------------------------
* Transmission-gate tree
* ---------------------------------------------------------------------------
* Every gate is 8 fins of SLVT because six of them sit in series behind the
* decoupling capacitor and the path must settle in 20 ns at ss with vref at 0.40 V.

* level 1, c0
N1_0en    t0     cb0  l1_0   vss  nmos_slvt l=20n nfin=8
N1_0ep    t0     c0   l1_0   vdd  pmos_slvt l=20n nfin=8
N1_0on    t1     c0   l1_0   vss  nmos_slvt l=20n nfin=8
N1_0op    t1     cb0  l1_0   vdd  pmos_slvt l=20n nfin=8
N1_1en    t2     cb0  l1_1   vss  nmos_slvt l=20n nfin=8
N1_1ep    t2     c0   l1_1   vdd  pmos_slvt l=20n nfin=8
N1_1on    t3     c0   l1_1   vss  nmos_slvt l=20n nfin=8
N1_1op    t3     cb0  l1_1   vdd  pmos_slvt l=20n nfin=8
N1_2en    t4     cb0  l1_2   vss  nmos_slvt l=20n nfin=8
N1_2ep    t4     c0   l1_2   vdd  pmos_slvt l=20n nfin=8
N1_2on    t5     c0   l1_2   vss  nmos_slvt l=20n nfin=8
N1_2op    t5     cb0  l1_2   vdd  pmos_slvt l=20n nfin=8
N1_3en    t6     cb0  l1_3   vss  nmos_slvt l=20n nfin=8
N1_3ep    t6     c0   l1_3   vdd  pmos_slvt l=20n nfin=8
N1_3on    t7     c0   l1_3   vss  nmos_slvt l=20n nfin=8
N1_3op    t7     cb0  l1_3   vdd  pmos_slvt l=20n nfin=8
N1_4en    t8     cb0  l1_4   vss  nmos_slvt l=20n nfin=8
N1_4ep    t8     c0   l1_4   vdd  pmos_slvt l=20n nfin=8
N1_4on    t9     c0   l1_4   vss  nmos_slvt l=20n nfin=8
N1_4op    t9     cb0  l1_4   vdd  pmos_slvt l=20n nfin=8
N1_5en    t10    cb0  l1_5   vss  nmos_slvt l=20n nfin=8
N1_5ep    t10    c0   l1_5   vdd  pmos_slvt l=20n nfin=8
N1_5on    t11    c0   l1_5   vss  nmos_slvt l=20n nfin=8
N1_5op    t11    cb0  l1_5   vdd  pmos_slvt l=20n nfin=8
N1_6en    t12    cb0  l1_6   vss  nmos_slvt l=20n nfin=8
N1_6ep    t12    c0   l1_6   vdd  pmos_slvt l=20n nfin=8
N1_6on    t13    c0   l1_6   vss  nmos_slvt l=20n nfin=8
N1_6op    t13    cb0  l1_6   vdd  pmos_slvt l=20n nfin=8
N1_7en    t14    cb0  l1_7   vss  nmos_slvt l=20n nfin=8
N1_7ep    t14    c0   l1_7   vdd  pmos_slvt l=20n nfin=8
N1_7on    t15    c0   l1_7   vss  nmos_slvt l=20n nfin=8
N1_7op    t15    cb0  l1_7   vdd  pmos_slvt l=20n nfin=8
N1_8en    t16    cb0  l1_8   vss  nmos_slvt l=20n nfin=8
N1_8ep    t16    c0   l1_8   vdd  pmos_slvt l=20n nfin=8
N1_8on    t17    c0   l1_8   vss  nmos_slvt l=20n nfin=8
N1_8op    t17    cb0  l1_8   vdd  pmos_slvt l=20n nfin=8
N1_9en    t18    cb0  l1_9   vss  nmos_slvt l=20n nfin=8
N1_9ep    t18    c0   l1_9   vdd  pmos_slvt l=20n nfin=8
N1_9on    t19    c0   l1_9   vss  nmos_slvt l=20n nfin=8
N1_9op    t19    cb0  l1_9   vdd  pmos_slvt l=20n nfin=8
N1_10en   t20    cb0  l1_10  vss  nmos_slvt l=20n nfin=8
N1_10ep   t20    c0   l1_10  vdd  pmos_slvt l=20n nfin=8
N1_10on   t21    c0   l1_10  vss  nmos_slvt l=20n nfin=8
N1_10op   t21    cb0  l1_10  vdd  pmos_slvt l=20n nfin=8
N1_11en   t22    cb0  l1_11  vss  nmos_slvt l=20n nfin=8
N1_11ep   t22    c0   l1_11  vdd  pmos_slvt l=20n nfin=8
N1_11on   t23    c0   l1_11  vss  nmos_slvt l=20n nfin=8
N1_11op   t23    cb0  l1_11  vdd  pmos_slvt l=20n nfin=8
N1_12en   t24    cb0  l1_12  vss  nmos_slvt l=20n nfin=8
N1_12ep   t24    c0   l1_12  vdd  pmos_slvt l=20n nfin=8
N1_12on   t25    c0   l1_12  vss  nmos_slvt l=20n nfin=8
N1_12op   t25    cb0  l1_12  vdd  pmos_slvt l=20n nfin=8
N1_13en   t26    cb0  l1_13  vss  nmos_slvt l=20n nfin=8
N1_13ep   t26    c0   l1_13  vdd  pmos_slvt l=20n nfin=8
N1_13on   t27    c0   l1_13  vss  nmos_slvt l=20n nfin=8
N1_13op   t27    cb0  l1_13  vdd  pmos_slvt l=20n nfin=8
N1_14en   t28    cb0  l1_14  vss  nmos_slvt l=20n nfin=8
N1_14ep   t28    c0   l1_14  vdd  pmos_slvt l=20n nfin=8
N1_14on   t29    c0   l1_14  vss  nmos_slvt l=20n nfin=8
N1_14op   t29    cb0  l1_14  vdd  pmos_slvt l=20n nfin=8
N1_15en   t30    cb0  l1_15  vss  nmos_slvt l=20n nfin=8
N1_15ep   t30    c0   l1_15  vdd  pmos_slvt l=20n nfin=8
N1_15on   t31    c0   l1_15  vss  nmos_slvt l=20n nfin=8
N1_15op   t31    cb0  l1_15  vdd  pmos_slvt l=20n nfin=8
N1_16en   t32    cb0  l1_16  vss  nmos_slvt l=20n nfin=8
N1_16ep   t32    c0   l1_16  vdd  pmos_slvt l=20n nfin=8
N1_16on   t33    c0   l1_16  vss  nmos_slvt l=20n nfin=8
N1_16op   t33    cb0  l1_16  vdd  pmos_slvt l=20n nfin=8
N1_17en   t34    cb0  l1_17  vss  nmos_slvt l=20n nfin=8
N1_17ep   t34    c0   l1_17  vdd  pmos_slvt l=20n nfin=8
N1_17on   t35    c0   l1_17  vss  nmos_slvt l=20n nfin=8
N1_17op   t35    cb0  l1_17  vdd  pmos_slvt l=20n nfin=8
N1_18en   t36    cb0  l1_18  vss  nmos_slvt l=20n nfin=8
N1_18ep   t36    c0   l1_18  vdd  pmos_slvt l=20n nfin=8
N1_18on   t37    c0   l1_18  vss  nmos_slvt l=20n nfin=8
N1_18op   t37    cb0  l1_18  vdd  pmos_slvt l=20n nfin=8
N1_19en   t38    cb0  l1_19  vss  nmos_slvt l=20n nfin=8
N1_19ep   t38    c0   l1_19  vdd  pmos_slvt l=20n nfin=8
N1_19on   t39    c0   l1_19  vss  nmos_slvt l=20n nfin=8
N1_19op   t39    cb0  l1_19  vdd  pmos_slvt l=20n nfin=8
N1_20en   t40    cb0  l1_20  vss  nmos_slvt l=20n nfin=8
N1_20ep   t40    c0   l1_20  vdd  pmos_slvt l=20n nfin=8
N1_20on   t41    c0   l1_20  vss  nmos_slvt l=20n nfin=8
N1_20op   t41    cb0  l1_20  vdd  pmos_slvt l=20n nfin=8
N1_21en   t42    cb0  l1_21  vss  nmos_slvt l=20n nfin=8
N1_21ep   t42    c0   l1_21  vdd  pmos_slvt l=20n nfin=8
N1_21on   t43    c0   l1_21  vss  nmos_slvt l=20n nfin=8
N1_21op   t43    cb0  l1_21  vdd  pmos_slvt l=20n nfin=8
N1_22en   t44    cb0  l1_22  vss  nmos_slvt l=20n nfin=8
N1_22ep   t44    c0   l1_22  vdd  pmos_slvt l=20n nfin=8
N1_22on   t45    c0   l1_22  vss  nmos_slvt l=20n nfin=8
N1_22op   t45    cb0  l1_22  vdd  pmos_slvt l=20n nfin=8
N1_23en   t46    cb0  l1_23  vss  nmos_slvt l=20n nfin=8
N1_23ep   t46    c0   l1_23  vdd  pmos_slvt l=20n nfin=8
N1_23on   t47    c0   l1_23  vss  nmos_slvt l=20n nfin=8
N1_23op   t47    cb0  l1_23  vdd  pmos_slvt l=20n nfin=8
N1_24en   t48    cb0  l1_24  vss  nmos_slvt l=20n nfin=8
N1_24ep   t48    c0   l1_24  vdd  pmos_slvt l=20n nfin=8
N1_24on   t49    c0   l1_24  vss  nmos_slvt l=20n nfin=8
N1_24op   t49    cb0  l1_24  vdd  pmos_slvt l=20n nfin=8
N1_25en   t50    cb0  l1_25  vss  nmos_slvt l=20n nfin=8
N1_25ep   t50    c0   l1_25  vdd  pmos_slvt l=20n nfin=8
N1_25on   t51    c0   l1_25  vss  nmos_slvt l=20n nfin=8
N1_25op   t51    cb0  l1_25  vdd  pmos_slvt l=20n nfin=8
N1_26en   t52    cb0  l1_26  vss  nmos_slvt l=20n nfin=8
N1_26ep   t52    c0   l1_26  vdd  pmos_slvt l=20n nfin=8
N1_26on   t53    c0   l1_26  vss  nmos_slvt l=20n nfin=8
N1_26op   t53    cb0  l1_26  vdd  pmos_slvt l=20n nfin=8
N1_27en   t54    cb0  l1_27  vss  nmos_slvt l=20n nfin=8
N1_27ep   t54    c0   l1_27  vdd  pmos_slvt l=20n nfin=8
N1_27on   t55    c0   l1_27  vss  nmos_slvt l=20n nfin=8
N1_27op   t55    cb0  l1_27  vdd  pmos_slvt l=20n nfin=8
N1_28en   t56    cb0  l1_28  vss  nmos_slvt l=20n nfin=8
N1_28ep   t56    c0   l1_28  vdd  pmos_slvt l=20n nfin=8
N1_28on   t57    c0   l1_28  vss  nmos_slvt l=20n nfin=8
N1_28op   t57    cb0  l1_28  vdd  pmos_slvt l=20n nfin=8
N1_29en   t58    cb0  l1_29  vss  nmos_slvt l=20n nfin=8
N1_29ep   t58    c0   l1_29  vdd  pmos_slvt l=20n nfin=8
N1_29on   t59    c0   l1_29  vss  nmos_slvt l=20n nfin=8
N1_29op   t59    cb0  l1_29  vdd  pmos_slvt l=20n nfin=8
N1_30en   t60    cb0  l1_30  vss  nmos_slvt l=20n nfin=8
N1_30ep   t60    c0   l1_30  vdd  pmos_slvt l=20n nfin=8
N1_30on   t61    c0   l1_30  vss  nmos_slvt l=20n nfin=8
N1_30op   t61    cb0  l1_30  vdd  pmos_slvt l=20n nfin=8
N1_31en   t62    cb0  l1_31  vss  nmos_slvt l=20n nfin=8
N1_31ep   t62    c0   l1_31  vdd  pmos_slvt l=20n nfin=8
N1_31on   t63    c0   l1_31  vss  nmos_slvt l=20n nfin=8
N1_31op   t63    cb0  l1_31  vdd  pmos_slvt l=20n nfin=8

* level 2, c1
N2_0en    l1_0   cb1  l2_0   vss  nmos_slvt l=20n nfin=8
N2_0ep    l1_0   c1   l2_0   vdd  pmos_slvt l=20n nfin=8
N2_0on    l1_1   c1   l2_0   vss  nmos_slvt l=20n nfin=8
N2_0op    l1_1   cb1  l2_0   vdd  pmos_slvt l=20n nfin=8
N2_1en    l1_2   cb1  l2_1   vss  nmos_slvt l=20n nfin=8
N2_1ep    l1_2   c1   l2_1   vdd  pmos_slvt l=20n nfin=8
N2_1on    l1_3   c1   l2_1   vss  nmos_slvt l=20n nfin=8
N2_1op    l1_3   cb1  l2_1   vdd  pmos_slvt l=20n nfin=8
N2_2en    l1_4   cb1  l2_2   vss  nmos_slvt l=20n nfin=8
N2_2ep    l1_4   c1   l2_2   vdd  pmos_slvt l=20n nfin=8
N2_2on    l1_5   c1   l2_2   vss  nmos_slvt l=20n nfin=8
N2_2op    l1_5   cb1  l2_2   vdd  pmos_slvt l=20n nfin=8
N2_3en    l1_6   cb1  l2_3   vss  nmos_slvt l=20n nfin=8
N2_3ep    l1_6   c1   l2_3   vdd  pmos_slvt l=20n nfin=8
N2_3on    l1_7   c1   l2_3   vss  nmos_slvt l=20n nfin=8
N2_3op    l1_7   cb1  l2_3   vdd  pmos_slvt l=20n nfin=8
N2_4en    l1_8   cb1  l2_4   vss  nmos_slvt l=20n nfin=8
N2_4ep    l1_8   c1   l2_4   vdd  pmos_slvt l=20n nfin=8
N2_4on    l1_9   c1   l2_4   vss  nmos_slvt l=20n nfin=8
N2_4op    l1_9   cb1  l2_4   vdd  pmos_slvt l=20n nfin=8
N2_5en    l1_10  cb1  l2_5   vss  nmos_slvt l=20n nfin=8
N2_5ep    l1_10  c1   l2_5   vdd  pmos_slvt l=20n nfin=8
N2_5on    l1_11  c1   l2_5   vss  nmos_slvt l=20n nfin=8
N2_5op    l1_11  cb1  l2_5   vdd  pmos_slvt l=20n nfin=8
N2_6en    l1_12  cb1  l2_6   vss  nmos_slvt l=20n nfin=8
N2_6ep    l1_12  c1   l2_6   vdd  pmos_slvt l=20n nfin=8
N2_6on    l1_13  c1   l2_6   vss  nmos_slvt l=20n nfin=8
N2_6op    l1_13  cb1  l2_6   vdd  pmos_slvt l=20n nfin=8
N2_7en    l1_14  cb1  l2_7   vss  nmos_slvt l=20n nfin=8
N2_7ep    l1_14  c1   l2_7   vdd  pmos_slvt l=20n nfin=8
N2_7on    l1_15  c1   l2_7   vss  nmos_slvt l=20n nfin=8
N2_7op    l1_15  cb1  l2_7   vdd  pmos_slvt l=20n nfin=8
N2_8en    l1_16  cb1  l2_8   vss  nmos_slvt l=20n nfin=8
N2_8ep    l1_16  c1   l2_8   vdd  pmos_slvt l=20n nfin=8
N2_8on    l1_17  c1   l2_8   vss  nmos_slvt l=20n nfin=8
N2_8op    l1_17  cb1  l2_8   vdd  pmos_slvt l=20n nfin=8
N2_9en    l1_18  cb1  l2_9   vss  nmos_slvt l=20n nfin=8
N2_9ep    l1_18  c1   l2_9   vdd  pmos_slvt l=20n nfin=8
N2_9on    l1_19  c1   l2_9   vss  nmos_slvt l=20n nfin=8
N2_9op    l1_19  cb1  l2_9   vdd  pmos_slvt l=20n nfin=8
N2_10en   l1_20  cb1  l2_10  vss  nmos_slvt l=20n nfin=8
N2_10ep   l1_20  c1   l2_10  vdd  pmos_slvt l=20n nfin=8
N2_10on   l1_21  c1   l2_10  vss  nmos_slvt l=20n nfin=8
N2_10op   l1_21  cb1  l2_10  vdd  pmos_slvt l=20n nfin=8
N2_11en   l1_22  cb1  l2_11  vss  nmos_slvt l=20n nfin=8
N2_11ep   l1_22  c1   l2_11  vdd  pmos_slvt l=20n nfin=8
N2_11on   l1_23  c1   l2_11  vss  nmos_slvt l=20n nfin=8
N2_11op   l1_23  cb1  l2_11  vdd  pmos_slvt l=20n nfin=8
N2_12en   l1_24  cb1  l2_12  vss  nmos_slvt l=20n nfin=8
N2_12ep   l1_24  c1   l2_12  vdd  pmos_slvt l=20n nfin=8
N2_12on   l1_25  c1   l2_12  vss  nmos_slvt l=20n nfin=8
N2_12op   l1_25  cb1  l2_12  vdd  pmos_slvt l=20n nfin=8
N2_13en   l1_26  cb1  l2_13  vss  nmos_slvt l=20n nfin=8
N2_13ep   l1_26  c1   l2_13  vdd  pmos_slvt l=20n nfin=8
N2_13on   l1_27  c1   l2_13  vss  nmos_slvt l=20n nfin=8
N2_13op   l1_27  cb1  l2_13  vdd  pmos_slvt l=20n nfin=8
N2_14en   l1_28  cb1  l2_14  vss  nmos_slvt l=20n nfin=8
N2_14ep   l1_28  c1   l2_14  vdd  pmos_slvt l=20n nfin=8
N2_14on   l1_29  c1   l2_14  vss  nmos_slvt l=20n nfin=8
N2_14op   l1_29  cb1  l2_14  vdd  pmos_slvt l=20n nfin=8
N2_15en   l1_30  cb1  l2_15  vss  nmos_slvt l=20n nfin=8
N2_15ep   l1_30  c1   l2_15  vdd  pmos_slvt l=20n nfin=8
N2_15on   l1_31  c1   l2_15  vss  nmos_slvt l=20n nfin=8
N2_15op   l1_31  cb1  l2_15  vdd  pmos_slvt l=20n nfin=8

* level 3, c2
N3_0en    l2_0   cb2  l3_0   vss  nmos_slvt l=20n nfin=8
N3_0ep    l2_0   c2   l3_0   vdd  pmos_slvt l=20n nfin=8
N3_0on    l2_1   c2   l3_0   vss  nmos_slvt l=20n nfin=8
N3_0op    l2_1   cb2  l3_0   vdd  pmos_slvt l=20n nfin=8
N3_1en    l2_2   cb2  l3_1   vss  nmos_slvt l=20n nfin=8
N3_1ep    l2_2   c2   l3_1   vdd  pmos_slvt l=20n nfin=8
N3_1on    l2_3   c2   l3_1   vss  nmos_slvt l=20n nfin=8
N3_1op    l2_3   cb2  l3_1   vdd  pmos_slvt l=20n nfin=8
N3_2en    l2_4   cb2  l3_2   vss  nmos_slvt l=20n nfin=8
N3_2ep    l2_4   c2   l3_2   vdd  pmos_slvt l=20n nfin=8
N3_2on    l2_5   c2   l3_2   vss  nmos_slvt l=20n nfin=8
N3_2op    l2_5   cb2  l3_2   vdd  pmos_slvt l=20n nfin=8
N3_3en    l2_6   cb2  l3_3   vss  nmos_slvt l=20n nfin=8
N3_3ep    l2_6   c2   l3_3   vdd  pmos_slvt l=20n nfin=8
N3_3on    l2_7   c2   l3_3   vss  nmos_slvt l=20n nfin=8
N3_3op    l2_7   cb2  l3_3   vdd  pmos_slvt l=20n nfin=8
N3_4en    l2_8   cb2  l3_4   vss  nmos_slvt l=20n nfin=8
N3_4ep    l2_8   c2   l3_4   vdd  pmos_slvt l=20n nfin=8
N3_4on    l2_9   c2   l3_4   vss  nmos_slvt l=20n nfin=8
N3_4op    l2_9   cb2  l3_4   vdd  pmos_slvt l=20n nfin=8
N3_5en    l2_10  cb2  l3_5   vss  nmos_slvt l=20n nfin=8
N3_5ep    l2_10  c2   l3_5   vdd  pmos_slvt l=20n nfin=8
N3_5on    l2_11  c2   l3_5   vss  nmos_slvt l=20n nfin=8
N3_5op    l2_11  cb2  l3_5   vdd  pmos_slvt l=20n nfin=8
N3_6en    l2_12  cb2  l3_6   vss  nmos_slvt l=20n nfin=8
N3_6ep    l2_12  c2   l3_6   vdd  pmos_slvt l=20n nfin=8
N3_6on    l2_13  c2   l3_6   vss  nmos_slvt l=20n nfin=8
N3_6op    l2_13  cb2  l3_6   vdd  pmos_slvt l=20n nfin=8
N3_7en    l2_14  cb2  l3_7   vss  nmos_slvt l=20n nfin=8
N3_7ep    l2_14  c2   l3_7   vdd  pmos_slvt l=20n nfin=8
N3_7on    l2_15  c2   l3_7   vss  nmos_slvt l=20n nfin=8
N3_7op    l2_15  cb2  l3_7   vdd  pmos_slvt l=20n nfin=8

* level 4, c3
N4_0en    l3_0   cb3  l4_0   vss  nmos_slvt l=20n nfin=8
N4_0ep    l3_0   c3   l4_0   vdd  pmos_slvt l=20n nfin=8
N4_0on    l3_1   c3   l4_0   vss  nmos_slvt l=20n nfin=8
N4_0op    l3_1   cb3  l4_0   vdd  pmos_slvt l=20n nfin=8
N4_1en    l3_2   cb3  l4_1   vss  nmos_slvt l=20n nfin=8
N4_1ep    l3_2   c3   l4_1   vdd  pmos_slvt l=20n nfin=8
N4_1on    l3_3   c3   l4_1   vss  nmos_slvt l=20n nfin=8
N4_1op    l3_3   cb3  l4_1   vdd  pmos_slvt l=20n nfin=8
N4_2en    l3_4   cb3  l4_2   vss  nmos_slvt l=20n nfin=8
N4_2ep    l3_4   c3   l4_2   vdd  pmos_slvt l=20n nfin=8
N4_2on    l3_5   c3   l4_2   vss  nmos_slvt l=20n nfin=8
N4_2op    l3_5   cb3  l4_2   vdd  pmos_slvt l=20n nfin=8
N4_3en    l3_6   cb3  l4_3   vss  nmos_slvt l=20n nfin=8
N4_3ep    l3_6   c3   l4_3   vdd  pmos_slvt l=20n nfin=8
N4_3on    l3_7   c3   l4_3   vss  nmos_slvt l=20n nfin=8
N4_3op    l3_7   cb3  l4_3   vdd  pmos_slvt l=20n nfin=8

* level 5, c4
N5_0en    l4_0   cb4  l5_0   vss  nmos_slvt l=20n nfin=8
N5_0ep    l4_0   c4   l5_0   vdd  pmos_slvt l=20n nfin=8
N5_0on    l4_1   c4   l5_0   vss  nmos_slvt l=20n nfin=8
N5_0op    l4_1   cb4  l5_0   vdd  pmos_slvt l=20n nfin=8
N5_1en    l4_2   cb4  l5_1   vss  nmos_slvt l=20n nfin=8
N5_1ep    l4_2   c4   l5_1   vdd  pmos_slvt l=20n nfin=8
N5_1on    l4_3   c4   l5_1   vss  nmos_slvt l=20n nfin=8
N5_1op    l4_3   cb4  l5_1   vdd  pmos_slvt l=20n nfin=8

* level 6, c5
N6_0en    l5_0   cb5  vref   vss  nmos_slvt l=20n nfin=8
N6_0ep    l5_0   c5   vref   vdd  pmos_slvt l=20n nfin=8
N6_0on    l5_1   c5   vref   vss  nmos_slvt l=20n nfin=8
N6_0op    l5_1   cb5  vref   vdd  pmos_slvt l=20n nfin=8

* ---------------------------------------------------------------------------
* Decoupling
* ---------------------------------------------------------------------------
Cdec      vref   vss {240f*cfac}    $ 240 fF: 204 fF at ff

* ---------------------------------------------------------------------------
* Wire
* ---------------------------------------------------------------------------
Cw_cb0    cb0    vss {0.15f*cfac}
Cw_cb1    cb1    vss {0.15f*cfac}
Cw_cb2    cb2    vss {0.15f*cfac}
Cw_cb3    cb3    vss {0.15f*cfac}
Cw_cb4    cb4    vss {0.15f*cfac}
Cw_cb5    cb5    vss {0.15f*cfac}
Cw_l1_0   l1_0   vss {0.15f*cfac}
Cw_l1_1   l1_1   vss {0.15f*cfac}
Cw_l1_2   l1_2   vss {0.15f*cfac}
Cw_l1_3   l1_3   vss {0.15f*cfac}
Cw_l1_4   l1_4   vss {0.15f*cfac}
Cw_l1_5   l1_5   vss {0.15f*cfac}
Cw_l1_6   l1_6   vss {0.15f*cfac}
Cw_l1_7   l1_7   vss {0.15f*cfac}
Cw_l1_8   l1_8   vss {0.15f*cfac}
Cw_l1_9   l1_9   vss {0.15f*cfac}
Cw_l1_10  l1_10  vss {0.15f*cfac}
Cw_l1_11  l1_11  vss {0.15f*cfac}
Cw_l1_12  l1_12  vss {0.15f*cfac}
Cw_l1_13  l1_13  vss {0.15f*cfac}
Cw_l1_14  l1_14  vss {0.15f*cfac}
Cw_l1_15  l1_15  vss {0.15f*cfac}
Cw_l1_16  l1_16  vss {0.15f*cfac}
Cw_l1_17  l1_17  vss {0.15f*cfac}
Cw_l1_18  l1_18  vss {0.15f*cfac}
Cw_l1_19  l1_19  vss {0.15f*cfac}
Cw_l1_20  l1_20  vss {0.15f*cfac}
Cw_l1_21  l1_21  vss {0.15f*cfac}
Cw_l1_22  l1_22  vss {0.15f*cfac}
Cw_l1_23  l1_23  vss {0.15f*cfac}
Cw_l1_24  l1_24  vss {0.15f*cfac}
Cw_l1_25  l1_25  vss {0.15f*cfac}
Cw_l1_26  l1_26  vss {0.15f*cfac}
Cw_l1_27  l1_27  vss {0.15f*cfac}
Cw_l1_28  l1_28  vss {0.15f*cfac}
Cw_l1_29  l1_29  vss {0.15f*cfac}
Cw_l1_30  l1_30  vss {0.15f*cfac}
Cw_l1_31  l1_31  vss {0.15f*cfac}
Cw_l2_0   l2_0   vss {0.15f*cfac}
Cw_l2_1   l2_1   vss {0.15f*cfac}
Cw_l2_2   l2_2   vss {0.15f*cfac}
Cw_l2_3   l2_3   vss {0.15f*cfac}
Cw_l2_4   l2_4   vss {0.15f*cfac}
Cw_l2_5   l2_5   vss {0.15f*cfac}
Cw_l2_6   l2_6   vss {0.15f*cfac}
Cw_l2_7   l2_7   vss {0.15f*cfac}
Cw_l2_8   l2_8   vss {0.15f*cfac}
Cw_l2_9   l2_9   vss {0.15f*cfac}
Cw_l2_10  l2_10  vss {0.15f*cfac}
Cw_l2_11  l2_11  vss {0.15f*cfac}
Cw_l2_12  l2_12  vss {0.15f*cfac}
Cw_l2_13  l2_13  vss {0.15f*cfac}
Cw_l2_14  l2_14  vss {0.15f*cfac}
Cw_l2_15  l2_15  vss {0.15f*cfac}
Cw_l3_0   l3_0   vss {0.15f*cfac}
Cw_l3_1   l3_1   vss {0.15f*cfac}
Cw_l3_2   l3_2   vss {0.15f*cfac}
Cw_l3_3   l3_3   vss {0.15f*cfac}
Cw_l3_4   l3_4   vss {0.15f*cfac}
Cw_l3_5   l3_5   vss {0.15f*cfac}
Cw_l3_6   l3_6   vss {0.15f*cfac}
Cw_l3_7   l3_7   vss {0.15f*cfac}
Cw_l4_0   l4_0   vss {0.15f*cfac}
Cw_l4_1   l4_1   vss {0.15f*cfac}
Cw_l4_2   l4_2   vss {0.15f*cfac}
Cw_l4_3   l4_3   vss {0.15f*cfac}
Cw_l5_0   l5_0   vss {0.15f*cfac}
Cw_l5_1   l5_1   vss {0.15f*cfac}

.ends vref_mux

* ---------------------------------------------------------------------------
* vref_ladder.sp     Ratiometric 64-tap VREF resistor ladder
* ---------------------------------------------------------------------------
.subckt vref_ladder vddq vss t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33
+ t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52
+ t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63

* ---------------------------------------------------------------------------
* String
* ---------------------------------------------------------------------------
* 210 units of 50 ohm from vddq to vss keep the string below 100 uA at ff.
Rtop    vddq  t63   {1050*rfac}       $ 21 units: t63 at 0.90 vddq
R63     t63   t62   {50*rfac}
R62     t62   t61   {50*rfac}
R61     t61   t60   {50*rfac}
R60     t60   t59   {50*rfac}
R59     t59   t58   {50*rfac}
R58     t58   t57   {50*rfac}
R57     t57   t56   {50*rfac}
R56     t56   t55   {50*rfac}
R55     t55   t54   {50*rfac}
R54     t54   t53   {50*rfac}
R53     t53   t52   {50*rfac}
R52     t52   t51   {50*rfac}
R51     t51   t50   {50*rfac}
R50     t50   t49   {50*rfac}
R49     t49   t48   {50*rfac}
R48     t48   t47   {50*rfac}
R47     t47   t46   {50*rfac}
R46     t46   t45   {50*rfac}
R45     t45   t44   {50*rfac}
R44     t44   t43   {50*rfac}
R43     t43   t42   {50*rfac}
R42     t42   t41   {50*rfac}
R41     t41   t40   {50*rfac}
R40     t40   t39   {50*rfac}
R39     t39   t38   {50*rfac}
R38     t38   t37   {50*rfac}
R37     t37   t36   {50*rfac}
R36     t36   t35   {50*rfac}
R35     t35   t34   {50*rfac}
R34     t34   t33   {50*rfac}
R33     t33   t32   {50*rfac}
R32     t32   t31   {50*rfac}
R31     t31   t30   {50*rfac}
R30     t30   t29   {50*rfac}
R29     t29   t28   {50*rfac}
R28     t28   t27   {50*rfac}
R27     t27   t26   {50*rfac}
R26     t26   t25   {50*rfac}
R25     t25   t24   {50*rfac}
R24     t24   t23   {50*rfac}
R23     t23   t22   {50*rfac}
R22     t22   t21   {50*rfac}
R21     t21   t20   {50*rfac}
R20     t20   t19   {50*rfac}
R19     t19   t18   {50*rfac}
R18     t18   t17   {50*rfac}
R17     t17   t16   {50*rfac}
R16     t16   t15   {50*rfac}
R15     t15   t14   {50*rfac}
R14     t14   t13   {50*rfac}
R13     t13   t12   {50*rfac}
R12     t12   t11   {50*rfac}
R11     t11   t10   {50*rfac}
R10     t10   t9    {50*rfac}
R9      t9    t8    {50*rfac}
R8      t8    t7    {50*rfac}
R7      t7    t6    {50*rfac}
R6      t6    t5    {50*rfac}
R5      t5    t4    {50*rfac}
R4      t4    t3    {50*rfac}
R3      t3    t2    {50*rfac}
R2      t2    t1    {50*rfac}
R1      t1    t0    {50*rfac}
Rbot    t0    vss   {6300*rfac}       $ 126 units: t0 at 0.60 vddq

* ---------------------------------------------------------------------------
* Tap wire
* ---------------------------------------------------------------------------
Cw_t0   t0    vss   {0.15f*cfac}
Cw_t1   t1    vss   {0.15f*cfac}
Cw_t2   t2    vss   {0.15f*cfac}
Cw_t3   t3    vss   {0.15f*cfac}
Cw_t4   t4    vss   {0.15f*cfac}
Cw_t5   t5    vss   {0.15f*cfac}
Cw_t6   t6    vss   {0.15f*cfac}
Cw_t7   t7    vss   {0.15f*cfac}
Cw_t8   t8    vss   {0.15f*cfac}
Cw_t9   t9    vss   {0.15f*cfac}
Cw_t10  t10   vss   {0.15f*cfac}
Cw_t11  t11   vss   {0.15f*cfac}
Cw_t12  t12   vss   {0.15f*cfac}
Cw_t13  t13   vss   {0.15f*cfac}
Cw_t14  t14   vss   {0.15f*cfac}
Cw_t15  t15   vss   {0.15f*cfac}
Cw_t16  t16   vss   {0.15f*cfac}
Cw_t17  t17   vss   {0.15f*cfac}
Cw_t18  t18   vss   {0.15f*cfac}
Cw_t19  t19   vss   {0.15f*cfac}
Cw_t20  t20   vss   {0.15f*cfac}
Cw_t21  t21   vss   {0.15f*cfac}
Cw_t22  t22   vss   {0.15f*cfac}
Cw_t23  t23   vss   {0.15f*cfac}
Cw_t24  t24   vss   {0.15f*cfac}
Cw_t25  t25   vss   {0.15f*cfac}
Cw_t26  t26   vss   {0.15f*cfac}
Cw_t27  t27   vss   {0.15f*cfac}
Cw_t28  t28   vss   {0.15f*cfac}
Cw_t29  t29   vss   {0.15f*cfac}
Cw_t30  t30   vss   {0.15f*cfac}
Cw_t31  t31   vss   {0.15f*cfac}
Cw_t32  t32   vss   {0.15f*cfac}
Cw_t33  t33   vss   {0.15f*cfac}
Cw_t34  t34   vss   {0.15f*cfac}
Cw_t35  t35   vss   {0.15f*cfac}
Cw_t36  t36   vss   {0.15f*cfac}
Cw_t37  t37   vss   {0.15f*cfac}
Cw_t38  t38   vss   {0.15f*cfac}
Cw_t39  t39   vss   {0.15f*cfac}
Cw_t40  t40   vss   {0.15f*cfac}
Cw_t41  t41   vss   {0.15f*cfac}
Cw_t42  t42   vss   {0.15f*cfac}
Cw_t43  t43   vss   {0.15f*cfac}
Cw_t44  t44   vss   {0.15f*cfac}
Cw_t45  t45   vss   {0.15f*cfac}
Cw_t46  t46   vss   {0.15f*cfac}
Cw_t47  t47   vss   {0.15f*cfac}
Cw_t48  t48   vss   {0.15f*cfac}
Cw_t49  t49   vss   {0.15f*cfac}
Cw_t50  t50   vss   {0.15f*cfac}
Cw_t51  t51   vss   {0.15f*cfac}
Cw_t52  t52   vss   {0.15f*cfac}
Cw_t53  t53   vss   {0.15f*cfac}
Cw_t54  t54   vss   {0.15f*cfac}
Cw_t55  t55   vss   {0.15f*cfac}
Cw_t56  t56   vss   {0.15f*cfac}
Cw_t57  t57   vss   {0.15f*cfac}
Cw_t58  t58   vss   {0.15f*cfac}
Cw_t59  t59   vss   {0.15f*cfac}
Cw_t60  t60   vss   {0.15f*cfac}
Cw_t61  t61   vss   {0.15f*cfac}
Cw_t62  t62   vss   {0.15f*cfac}
Cw_t63  t63   vss   {0.15f*cfac}

.ends vref_ladder

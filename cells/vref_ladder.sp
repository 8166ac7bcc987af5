* =============================================================================
* vref_ladder.sp               64-tap rhigh reference ladder
* =============================================================================

.subckt vref_ladder sel63 sel62 sel61 sel60 sel59 sel58 sel57 sel56 sel55 sel54
+ sel53 sel52 sel51 sel50 sel49 sel48 sel47 sel46 sel45 sel44 sel43 sel42 sel41
+ sel40 sel39 sel38 sel37 sel36 sel35 sel34 sel33 sel32 sel31 sel30 sel29 sel28
+ sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15
+ sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1
+ sel0 vref vdd vss

* Every tap is one segment (rhigh 10u x 0.5u, about 85 ohm, 5.9 mV). Five
* segments below tap 0 and the top resistor place sel0 at 5/204 and sel63 at
* 68/204 of vdd, so the ladder draws about 68 uA.

* -----------------------------------------------------------------------------
* Ladder
* -----------------------------------------------------------------------------

* top resistor, worth 136 segments
xrtop   tap63  vdd    vss  rhigh  w=1u   l=7.7u

* segments between taps
xrs63   tap63  tap62   vss  rhigh  w=10u  l=0.5u
xrs62   tap62  tap61   vss  rhigh  w=10u  l=0.5u
xrs61   tap61  tap60   vss  rhigh  w=10u  l=0.5u
xrs60   tap60  tap59   vss  rhigh  w=10u  l=0.5u
xrs59   tap59  tap58   vss  rhigh  w=10u  l=0.5u
xrs58   tap58  tap57   vss  rhigh  w=10u  l=0.5u
xrs57   tap57  tap56   vss  rhigh  w=10u  l=0.5u
xrs56   tap56  tap55   vss  rhigh  w=10u  l=0.5u
xrs55   tap55  tap54   vss  rhigh  w=10u  l=0.5u
xrs54   tap54  tap53   vss  rhigh  w=10u  l=0.5u
xrs53   tap53  tap52   vss  rhigh  w=10u  l=0.5u
xrs52   tap52  tap51   vss  rhigh  w=10u  l=0.5u
xrs51   tap51  tap50   vss  rhigh  w=10u  l=0.5u
xrs50   tap50  tap49   vss  rhigh  w=10u  l=0.5u
xrs49   tap49  tap48   vss  rhigh  w=10u  l=0.5u
xrs48   tap48  tap47   vss  rhigh  w=10u  l=0.5u
xrs47   tap47  tap46   vss  rhigh  w=10u  l=0.5u
xrs46   tap46  tap45   vss  rhigh  w=10u  l=0.5u
xrs45   tap45  tap44   vss  rhigh  w=10u  l=0.5u
xrs44   tap44  tap43   vss  rhigh  w=10u  l=0.5u
xrs43   tap43  tap42   vss  rhigh  w=10u  l=0.5u
xrs42   tap42  tap41   vss  rhigh  w=10u  l=0.5u
xrs41   tap41  tap40   vss  rhigh  w=10u  l=0.5u
xrs40   tap40  tap39   vss  rhigh  w=10u  l=0.5u
xrs39   tap39  tap38   vss  rhigh  w=10u  l=0.5u
xrs38   tap38  tap37   vss  rhigh  w=10u  l=0.5u
xrs37   tap37  tap36   vss  rhigh  w=10u  l=0.5u
xrs36   tap36  tap35   vss  rhigh  w=10u  l=0.5u
xrs35   tap35  tap34   vss  rhigh  w=10u  l=0.5u
xrs34   tap34  tap33   vss  rhigh  w=10u  l=0.5u
xrs33   tap33  tap32   vss  rhigh  w=10u  l=0.5u
xrs32   tap32  tap31   vss  rhigh  w=10u  l=0.5u
xrs31   tap31  tap30   vss  rhigh  w=10u  l=0.5u
xrs30   tap30  tap29   vss  rhigh  w=10u  l=0.5u
xrs29   tap29  tap28   vss  rhigh  w=10u  l=0.5u
xrs28   tap28  tap27   vss  rhigh  w=10u  l=0.5u
xrs27   tap27  tap26   vss  rhigh  w=10u  l=0.5u
xrs26   tap26  tap25   vss  rhigh  w=10u  l=0.5u
xrs25   tap25  tap24   vss  rhigh  w=10u  l=0.5u
xrs24   tap24  tap23   vss  rhigh  w=10u  l=0.5u
xrs23   tap23  tap22   vss  rhigh  w=10u  l=0.5u
xrs22   tap22  tap21   vss  rhigh  w=10u  l=0.5u
xrs21   tap21  tap20   vss  rhigh  w=10u  l=0.5u
xrs20   tap20  tap19   vss  rhigh  w=10u  l=0.5u
xrs19   tap19  tap18   vss  rhigh  w=10u  l=0.5u
xrs18   tap18  tap17   vss  rhigh  w=10u  l=0.5u
xrs17   tap17  tap16   vss  rhigh  w=10u  l=0.5u
xrs16   tap16  tap15   vss  rhigh  w=10u  l=0.5u
xrs15   tap15  tap14   vss  rhigh  w=10u  l=0.5u
xrs14   tap14  tap13   vss  rhigh  w=10u  l=0.5u
xrs13   tap13  tap12   vss  rhigh  w=10u  l=0.5u
xrs12   tap12  tap11   vss  rhigh  w=10u  l=0.5u
xrs11   tap11  tap10   vss  rhigh  w=10u  l=0.5u
xrs10   tap10  tap9    vss  rhigh  w=10u  l=0.5u
xrs9    tap9   tap8    vss  rhigh  w=10u  l=0.5u
xrs8    tap8   tap7    vss  rhigh  w=10u  l=0.5u
xrs7    tap7   tap6    vss  rhigh  w=10u  l=0.5u
xrs6    tap6   tap5    vss  rhigh  w=10u  l=0.5u
xrs5    tap5   tap4    vss  rhigh  w=10u  l=0.5u
xrs4    tap4   tap3    vss  rhigh  w=10u  l=0.5u
xrs3    tap3   tap2    vss  rhigh  w=10u  l=0.5u
xrs2    tap2   tap1    vss  rhigh  w=10u  l=0.5u
xrs1    tap1   tap0    vss  rhigh  w=10u  l=0.5u

* five segments below tap 0
xrb0    tap0   bot4   vss  rhigh  w=10u  l=0.5u
xrb1    bot4   bot3   vss  rhigh  w=10u  l=0.5u
xrb2    bot3   bot2   vss  rhigh  w=10u  l=0.5u
xrb3    bot2   bot1   vss  rhigh  w=10u  l=0.5u
xrb4    bot1   vss    vss  rhigh  w=10u  l=0.5u

* -----------------------------------------------------------------------------
* Tap select
* -----------------------------------------------------------------------------

xsw63   tap63  sel63  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw62   tap62  sel62  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw61   tap61  sel61  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw60   tap60  sel60  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw59   tap59  sel59  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw58   tap58  sel58  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw57   tap57  sel57  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw56   tap56  sel56  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw55   tap55  sel55  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw54   tap54  sel54  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw53   tap53  sel53  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw52   tap52  sel52  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw51   tap51  sel51  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw50   tap50  sel50  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw49   tap49  sel49  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw48   tap48  sel48  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw47   tap47  sel47  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw46   tap46  sel46  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw45   tap45  sel45  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw44   tap44  sel44  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw43   tap43  sel43  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw42   tap42  sel42  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw41   tap41  sel41  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw40   tap40  sel40  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw39   tap39  sel39  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw38   tap38  sel38  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw37   tap37  sel37  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw36   tap36  sel36  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw35   tap35  sel35  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw34   tap34  sel34  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw33   tap33  sel33  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw32   tap32  sel32  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw31   tap31  sel31  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw30   tap30  sel30  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw29   tap29  sel29  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw28   tap28  sel28  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw27   tap27  sel27  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw26   tap26  sel26  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw25   tap25  sel25  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw24   tap24  sel24  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw23   tap23  sel23  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw22   tap22  sel22  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw21   tap21  sel21  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw20   tap20  sel20  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw19   tap19  sel19  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw18   tap18  sel18  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw17   tap17  sel17  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw16   tap16  sel16  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw15   tap15  sel15  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw14   tap14  sel14  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw13   tap13  sel13  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw12   tap12  sel12  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw11   tap11  sel11  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw10   tap10  sel10  vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw9    tap9   sel9   vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw8    tap8   sel8   vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw7    tap7   sel7   vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw6    tap6   sel6   vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw5    tap5   sel5   vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw4    tap4   sel4   vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw3    tap3   sel3   vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw2    tap2   sel2   vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw1    tap1   sel1   vref   vss  sg13_lv_nmos  w=1u  l=0.13u
xsw0    tap0   sel0   vref   vss  sg13_lv_nmos  w=1u  l=0.13u

* -----------------------------------------------------------------------------
* Decoupling
* -----------------------------------------------------------------------------

* about 1 pF, which keeps the preamplifier's gate kickback on vref small
xcdec   vref   vss    cap_cmim  w=26u  l=26u

* estimated wire load
cwvref  vref   vss    20f

.ends vref_ladder

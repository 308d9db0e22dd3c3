* Nominal parameters of the OTA model from the transistor figures at tt, for
* the logic bench, which runs once with no corner. The model bench fits the
* model at each corner from the extracted OTA instead. The model's
* currents c and t are the difference of the two output currents, so each
* linear term is twice the OTA's Gm.
.model ota_model ota
* 15 uS, with Gm about 1% lower at 0.24 V
+ c1=30u c3=-1.7u
* Gm3t of 10.5 uS at test bias, so that Gm3t Rt is 1.29 as on the transistors
+ t1=21u
* Cubic limiting that flattens at vfit, so that the oscillation settles near
* 450 mVpp, where Gm3t falls to 1/Rt
+ t3=-121.5u
+ vfit=0.24
* DC gain near 58 dB
+ gout=20n
+ gcm=50u
* idle supply current
+ idd=17.6u
+ ibias=1u vibn=0.6 vibp=0.6
* half the supply at tt
+ vlogic=0.9
+ cin=20f cout=50f

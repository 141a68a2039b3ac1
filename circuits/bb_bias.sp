.subckt bb_bias VDD VSS EN BBIP BBIN BBQP BBQN VCM

* ENABLE
XMINP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMINN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMHEAD TOP ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 $ 4u: 12 mV drop at typical, under 3 mV on VCM

* DIVIDER
XRUP TOP VCM VSS rhigh w=1u l=25.6u b=0 $ 38 kohm
XRDN VCM VSS VSS rhigh w=1u l=6.4u b=0 $ 9.6 kohm: VCM at 0.2 VDD, and the discharge path with EN low
* 10 pF in two equal MIMs, because one MIM may be at most 5625 um2 (MIM.g)
XCVCMA VCM VSS cap_cmim w=57.7u l=57.7u
XCVCMB VCM VSS cap_cmim w=57.7u l=57.7u

* TERMINATIONS
XRTIP BBIP VCM VSS rhigh w=4u l=4.5u b=0 $ 1.6 kohm: S11 at slow_cold and 1.2 GHz against gain at slow_hot
XRTIN BBIN VCM VSS rhigh w=4u l=4.5u b=0
XRTQP BBQP VCM VSS rhigh w=4u l=4.5u b=0
XRTQN BBQN VCM VSS rhigh w=4u l=4.5u b=0

.ends bb_bias

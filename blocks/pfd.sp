.subckt pfd REF FB RSTB UP UPB DN DNB VDD VSS

* state flip-flops
* D is tied low and the set input clears the state, because set to QN is the
* faster path in this cell and it alone keeps the reset pulse within 40 to 60 ps.
XUP VSS VDD REF VSS VDD SETN UPQ DFFASRHQNx1_ASAP7_75t_SL
XDN VSS VDD FB VSS VDD SETN DNQ DFFASRHQNx1_ASAP7_75t_SL

* clear when both are up, or while RSTB is low
XHOLD VSS VDD RSTB HOLD INVxp33_ASAP7_75t_SL
XAND VSS VDD UPQ DNQ HOLD SETN AOI21xp33_ASAP7_75t_SL

* up pair
Nua1 UPM UPQ VSS VSS nmos_slvt l=20n nfin=2 $ matches pass-gate path
Nua2 UPM UPQ VDD VDD pmos_slvt l=20n nfin=2 $ matches pass-gate path
Nua3 UP UPM VSS VSS nmos_slvt l=20n nfin=2 $ drives 1 fF pump gate
Nua4 UP UPM VDD VDD pmos_slvt l=20n nfin=2 $ drives 1 fF pump gate
Nub1 UPT VDD UPQ VSS nmos_slvt l=20n nfin=1 $ pass gate matches inverter
Nub2 UPT VSS UPQ VDD pmos_slvt l=20n nfin=1 $ pass gate matches inverter
Nub3 UPB UPT VSS VSS nmos_slvt l=20n nfin=2 $ drives 1 fF pump gate
Nub4 UPB UPT VDD VDD pmos_slvt l=20n nfin=2 $ drives 1 fF pump gate

* down pair
Nda1 DNM DNQ VSS VSS nmos_slvt l=20n nfin=2 $ matches pass-gate path
Nda2 DNM DNQ VDD VDD pmos_slvt l=20n nfin=2 $ matches pass-gate path
Nda3 DN DNM VSS VSS nmos_slvt l=20n nfin=2 $ drives 1 fF pump gate
Nda4 DN DNM VDD VDD pmos_slvt l=20n nfin=2 $ drives 1 fF pump gate
Ndb1 DNT VDD DNQ VSS nmos_slvt l=20n nfin=1 $ pass gate matches inverter
Ndb2 DNT VSS DNQ VDD pmos_slvt l=20n nfin=1 $ pass gate matches inverter
Ndb3 DNB DNT VSS VSS nmos_slvt l=20n nfin=2 $ drives 1 fF pump gate
Ndb4 DNB DNT VDD VDD pmos_slvt l=20n nfin=2 $ drives 1 fF pump gate

Cw_upq UPQ VSS {cwire}
Cw_dnq DNQ VSS {cwire}
Cw_setn SETN VSS {cwire}
Cw_hold HOLD VSS {cwire}
Cw_upm UPM VSS {cwire}
Cw_upt UPT VSS {cwire}
Cw_dnm DNM VSS {cwire}
Cw_dnt DNT VSS {cwire}
.ends

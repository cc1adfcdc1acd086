.subckt hantic_wgen VDDA VSSA WRST FRAME CLKTS CLKCNT ARM TMODE TSTART TSTOP P TAKEN
* Unmarked devices are minimum logic, 0.3/0.45 um, with series pmos at 0.6 um or more.

* CLKTS BUFFER
XMCKN1 ckb CLKTS VSSA VSSA sg13_lv_nmos w=1.48u l=0.13u ng=2  $ kit inv_2, each phase carries about 12 fF
XMCKP1 ckb CLKTS VDDA VDDA sg13_lv_pmos w=2.24u l=0.13u ng=2
XMCKN2 ck ckb VSSA VSSA sg13_lv_nmos w=1.48u l=0.13u ng=2
XMCKP2 ck ckb VDDA VDDA sg13_lv_pmos w=2.24u l=0.13u ng=2
CWCK ck VSSA 2f  $ wire estimate
CWCKB ckb VSSA 2f  $ wire estimate

* FRAME EDGE PULSE
XMFN1 frame1 FRAME VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMFP1 frame1 FRAME VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1
XMFN2 frame2 frame1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.5u ng=1  $ long L, 0.2 ns set pulse at tt
XMFP2 frame2 frame1 VDDA VDDA sg13_lv_pmos w=0.45u l=0.5u ng=1

* FRAME ENABLE
* The enable is latched while FRAME is high, so it cannot rise during a frame and start P late.
* The latch clears itself when frame2 rises, which ends the set pulse. TAKEN reaches it once
* FRAME is low again, before the next edge can matter.
XMWN wrstb WRST VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMWP wrstb WRST VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1
XMAN armb ARM VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMAP armb ARM VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1
XMEN1 armed armb VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMEN2 armed TAKEN VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMEN3 armed TMODE VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMEP1 armed1 TMODE VDDA VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1  $ 1.2 um, armed must be settled well before FRAME
XMEP2 armed2 TAKEN armed1 VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1
XMEP3 armed armb armed2 VDDA sg13_lv_pmos w=1.2u l=0.13u ng=1
XMELN enable frame1 armed VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1  $ drives the 2 um set device
XMELP enable FRAME armed VDDA sg13_lv_pmos w=0.75u l=0.13u ng=1
XMEIN enableb enable VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1  $ latch loop, resolves a partial enable in tens of ps
XMEIP enableb enable VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMEFN1 enablef enableb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XMEFN2 enablef frame2 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMEFP1 enablef1 frame2 VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1  $ latch loop
XMEFP2 enablef enableb enablef1 VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1
XMEHN enable FRAME enablef VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XMEHP enable frame1 enablef VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* FRAME FLIP-FLOP
* Set, stop and reset all act on qb against a weak keeper.
XMSET1 qb FRAME set1 VSSA sg13_lv_nmos w=2u l=0.13u ng=1  $ late input at the top; 2 um pulls qb in 40 ps at tt
XMSET2 set1 enable VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1
XMKN qb q VSSA VSSA sg13_lv_nmos w=0.3u l=0.26u ng=1  $ keeper, L 0.26 so set and stop win easily
XMKP qb q VDDA VDDA sg13_lv_pmos w=0.3u l=0.26u ng=1
XMSTOP qb stopb VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1  $ 5x the keeper pull-down
XMRST qb wrstb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1  $ holds qb high through WRST
XMQN q qb VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1  $ drives only the P gate and the keeper
XMQP q qb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
CWQB qb VSSA 1f  $ wire estimate

* SYNCHRONISER
* While CLKTS is high the clocked first inverter makes sample the inverse of qb. While CLKTS is
* low the clocked second inverter drives sample instead, which closes the loop. The switches
* sit at the rails with full gate drive, because a pass gate in the loop at mid-supply is slow
* at 1.08 V. WRST holds qb high, which clears the loop in the next CLKTS high phase.
XMIN0 sample qb samplen VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XMIP0 sample qb samplep VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1  $ its rise sets D
XMINC samplen ck VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u ng=1  $ clock switch at the rail, fully on
XMIPC samplep ckb VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XMIN1 sampleb sample VSSA VSSA sg13_lv_nmos w=0.5u l=0.25u ng=1  $ L 0.25 for its lower VT at mid-supply
XMIP1 sampleb sample VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1  $ pmos 4x, it is the weak side at ss_cold
XMIN2 sample sampleb loopn VSSA sg13_lv_nmos w=0.5u l=0.25u ng=1
XMIP2 sample sampleb loopp VDDA sg13_lv_pmos w=2u l=0.13u ng=1
XMLN loopn ckb VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1  $ clock switch at the rail, 2x the loop nmos
XMLP loopp ck VDDA VDDA sg13_lv_pmos w=3u l=0.13u ng=1  $ 1.5x the loop pmos
XMDN decision sampleb VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1  $ buffers the loop from the stop latch
XMDP decision sampleb VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1
CWS sample VSSA 0.5f  $ wire estimate
CWSB sampleb VSSA 0.5f  $ wire estimate

* STOP LATCH
* Transparent while CLKTS is low, so a late decision still reaches it before the rising edge.
* The decision is taken two gates behind the loop for hold margin at the rising edge.
XMTN stop ckb decision VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTP stop ck decision VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1
XMTN1 stopi stop VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTP1 stopi stop VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1
XMTN2 stopf stopi VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTN3 stopf WRST VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTP2 stopf1 WRST VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMTP3 stopf stopi stopf1 VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMHN stop ck stopf VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMHP stop ckb stopf VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1

* STOP GATE
XMGN1 stopb ck stopg VSSA sg13_lv_nmos w=1u l=0.13u ng=1  $ 1 um stack, stopb drives the 1.5 um stop device
XMGN2 stopg stopf VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1
XMGP1 stopb ck VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1
XMGP2 stopb stopf VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1

* P DRIVER
XMPN1 pb q VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1  $ drives the 7.4 um P driver gate
XMPN2 pb test VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u ng=1
XMPP1 pb1 test VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1  $ series pair, 1.5 um each
XMPP2 pb q pb1 VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1
XMPN P pb VSSA VSSA sg13_lv_nmos w=2.96u l=0.13u ng=4  $ kit inv_4, 54 ps into 60 fF at tt
XMPP P pb VDDA VDDA sg13_lv_pmos w=4.48u l=0.13u ng=4

* TAKEN LATCH
XMAN1 taken1 P VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1  $ 0.5 um, TAKEN rises one gate after P
XMAN2 taken1 taken2 VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XMAP1 taken1a taken2 VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMAP2 taken1 P taken1a VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMBN1 taken2 taken1 VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMBN2 taken2 WRST VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMBN3 taken2 armb VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMBP1 taken2a armb VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMBP2 taken2b WRST taken2a VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMBP3 taken2 taken1 taken2b VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMTKN TAKEN taken1 VSSA VSSA sg13_lv_nmos w=1.48u l=0.13u ng=2  $ kit inv_2, 42 ps into 20 fF at tt
XMTKP TAKEN taken1 VDDA VDDA sg13_lv_pmos w=2.24u l=0.13u ng=2

* TEST LAUNCHER CLOCK
* CLKCNT is gated by TMODE, so the launcher draws no clock power in normal mode.
XMCN1 cntb TMODE cntg VSSA sg13_lv_nmos w=0.74u l=0.13u ng=1  $ 0.74 um stack, cnt edges set the launch delay
XMCN2 cntg CLKCNT VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u ng=1
XMCP1 cntb TMODE VDDA VDDA sg13_lv_pmos w=0.56u l=0.13u ng=1
XMCP2 cntb CLKCNT VDDA VDDA sg13_lv_pmos w=0.56u l=0.13u ng=1
XMCN3 cnt cntb VSSA VSSA sg13_lv_nmos w=0.74u l=0.13u ng=1  $ kit inv_1 for about 4 fF of pass gates
XMCP3 cnt cntb VDDA VDDA sg13_lv_pmos w=1.12u l=0.13u ng=1
CWCNT cnt VSSA 1f  $ wire estimate

* TEST LAUNCHER INPUT
* TSTOP has priority. TSTART need not stay high, and must be low again by the time TSTOP falls.
XMDN1 hold TSTART VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDN2 hold test VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDP1 hold1 TSTART VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMDP2 hold test hold1 VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMDN3 launch TSTOP VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDN4 launch hold VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMDP3 launch1 TSTOP VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1
XMDP4 launch hold launch1 VDDA sg13_lv_pmos w=0.6u l=0.13u ng=1

* TEST LAUNCHER FLIP-FLOP
XMMN1 master cntb launch VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMMP1 master cnt launch VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1
XMMN2 masterb master VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMMP2 masterb master VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1
XMMN3 masterf masterb VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMMP3 masterf masterb VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1
XMMN4 master cnt masterf VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMMP4 master cntb masterf VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1
XMLN1 slave cnt masterb VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMLP1 slave cntb masterb VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1
XMLN2 test slave VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1  $ drives the P gate and the launcher loop
XMLN3 test WRST VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
XMLP2 test1 WRST VDDA VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1  $ series pair, 1.5 um each
XMLP3 test slave test1 VDDA sg13_lv_pmos w=1.5u l=0.13u ng=1
XMLN4 slavef test VSSA VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMLP4 slavef test VDDA VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1
XMLN5 slave cntb slavef VSSA sg13_lv_nmos w=0.3u l=0.13u ng=1
XMLP5 slave cnt slavef VDDA sg13_lv_pmos w=0.45u l=0.13u ng=1

.ends

sevclk model: bank currents over temperature, supply and code
* ==========================================================================
* model_bias.sp            bank currents of the PTAT core and trim bank
* ==========================================================================
.include @HEADER@
.include @NETLIST@

* --------------------------------------------------------------------------
* Supply, enable and code
* --------------------------------------------------------------------------
vdda vdda 0 {vdd}
vena ena_drive 0 pulse(0 {vdd} 1u 10n 10n 1 2)
rena ena_drive ena 1k
vt3  t3_drive 0 {vdd}
vt2  t2_drive 0 0
vt1  t1_drive 0 0
vt0  t0_drive 0 0
rt3  t3_drive t3 1k
rt2  t2_drive t2 1k
rt1  t1_drive t1 1k
rt0  t0_drive t0 1k
rstart start 0 1k

* --------------------------------------------------------------------------
* PTAT core and bank, with the output stage on VBP
* --------------------------------------------------------------------------
xptat vdda 0 ena enab vbp vref rdy                              sevclk_ptat
xtrim vdda 0 ena enab vbp start t3 t2 t1 t0 ichg idis itail     sevclk_trim
xout  vdda 0 ena enab vbp vo clkr                               sevclk_out
rvo   vo 0 1k
cwvbp   vbp   0 30f
cwenab  enab  0 20f
cwena   ena   0 15f
cwvref  vref  0 5f

* The bank outputs run into real loads near the ramp level, whatever the
* supply: the charge current through a closed steering switch into the
* core's charge dump diode, ITAIL into the tail's reference diode, and the
* discharge sinks from 48 bank units on VBP, whose excess over IDIS (29 to
* 97 nA over the codes) holds the node on a second dump diode near 0.5 V.
vichg ichg ichg_probe 0
xlsc  dumpp 0 ichg_probe vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42
xldp  dumpp dumpp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
vidis idis_probe idis 0
xlsrc idis_probe vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 mult=48 m=48 ad=0.29 as=0.29 pd=2.58 ps=2.58
xldn  idis_probe idis_probe 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
vitail itail itail_probe 0
xltd  itail_probe itail_probe 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VREF's stack on 1.5 ITAIL, as the core biases it
xlvn  lvrm  itail_probe 0    0    sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlvp1 lvrm  lvrm        vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlvp2 vref  lvrm        vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 mult=3 m=3 ad=0.29 as=0.29 pd=2.58 ps=2.58

.option method=gear

.control
set num_threads=1

* ----------------------------------------------------------------------
* One settled transient from EN for each point
* ----------------------------------------------------------------------
* A plain .op of the PTAT core fails to converge and falls back to an
* unsettled transient, so each point starts with the blocks off and is
* read from 60 us after ENA rises, once it agrees with its value 10 us
* earlier.
* Code 8 runs at every temperature and supply, codes 0 and 15 at the
* corner's own point only.
foreach code 8 0 15
  foreach t @TEMPS@
    foreach v @VDDS@
      let wanted = 1
      if $code <> 8
        if $t <> @CORNER_TEMP@ or $v <> @CORNER_VDD@
          let wanted = 0
        end
      end
      if wanted = 1
        let bit3 = floor($code/8)
        let bit2 = floor($code/4) - 2*floor($code/8)
        let bit1 = floor($code/2) - 2*floor($code/4)
        let bit0 = $code - 2*floor($code/2)
        alter vdda dc = $v
        alter vt3 dc = $v*bit3
        alter vt2 dc = $v*bit2
        alter vt1 dc = $v*bit1
        alter vt0 dc = $v*bit0
        alter @vena[pulse] = [ 0 $v 1u 10n 10n 1 2 ]
        option temp=$t

        * read every 10 us from 60 us until the current holds within 0.2 %
        let t_read = 60e-6
        let settled = 0
        stop when time > $&t_read
        tran 0.5u 200u
        while settled = 0
          set measured = ( ichg_early ichg idis itail vref_avg )
          foreach name $measured
            let $name = 1e30
          end
          let t_early = t_read - 10e-6
          let t_begin = t_read - 1e-6
          let t_early_begin = t_early - 1e-6
          meas tran ichg_early avg i(vichg) from=t_early_begin to=t_early
          meas tran ichg  avg i(vichg)  from=t_begin to=t_read
          meas tran idis  avg i(vidis)  from=t_begin to=t_read
          meas tran itail avg i(vitail) from=t_begin to=t_read
          meas tran vref_avg avg v(vref) from=t_begin to=t_read
          foreach name $measured
            let value = $name
            if value >= 1e30
              echo "ERROR: measurement $name failed at $t C, $v V, code $code"
              quit 1
            end
          end
          if abs(ichg/ichg_early - 1) <= 2e-3
            let settled = 1
          else
            let t_read = t_read + 10e-6
            if t_read > 195e-6
              echo "ERROR: bank current not settled by 190 us at $t C, $v V, code $code"
              quit 1
            end
            delete all
            stop when time > $&t_read
            resume
          end
        end
        delete all
        if ichg <= 0 or idis <= 0 or itail <= 0
          echo "ERROR: bank current missing at $t C, $v V, code $code"
          quit 1
        end
        let t_read_us = t_read*1e6
        echo "bias $t $v $code $&ichg $&idis $&itail $&vref_avg $&t_read_us"
        destroy all
      end
    end
  end
end
.endc
.end

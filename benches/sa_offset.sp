westandby-sram sa_offset: input offset of one sense amplifier, one mismatch sample, by bisection
.param voff=0 ostart=0 dvref=0.1 tedge=100p
.param tsae=1n
* OUTB is read tdec after SAE: 1.1 ns at FAST's supplies; 3.1 ns below 1.07 V (LOW), where at ss
* 0.95 V 0 C some samples have not decided by 1.1 ns
.param tdec={vdd < 1.07 ? 3.1n : 1.1n}
.csparam tread={tsae+tdec}
.csparam tstop={tsae+tdec+0.1n}

VDDP vddp 0 {vdd}

* bitline-like sources: DC levels through kit rhigh (100 kohm, 1.5 ns with BLL's load), so the
* lines float through the decision as BLL and DBL do, and the kick stays on them
VREFS refs 0 {vdd-dvref}
VINS ins 0 {vdd-dvref+voff}
XRI ins in 0 rhigh w=0.5e-6 l=34e-6 m=1 b=0
XRR refs ref 0 rhigh w=0.5e-6 l=34e-6 m=1 b=0
* IN carries what BLL carries besides this amplifier (wire 8 fF, cells, precharge, write driver);
* REF carries one sixteenth of what DBL carries besides the sixteen amplifiers
XCI in 0 cparasitic c=14f
XCR ref 0 cparasitic c=3f

* SAE from a kit buffer loaded like the sixteen amplifiers' clock line
VSAE sae_s 0 PWL(0 0 {tsae-tedge/2} 0 {tsae+tedge/2} {vdd})
XBSAE sae sae_s vddp 0 sg13g2_buf_4
XWSAE sae 0 cparasitic c=60f

XSA in ref sae outb vddp 0 sense_amp
* OUTB drives the column's Q stage
XQ dout 0 outb vddp 0 sg13g2_nor2_2

.ic v(xsa.out)={ostart*vdd} v(outb)={(1-ostart)*vdd}

.save v(outb) v(sae)

.control
set num_threads=1
let ok = 1
let thr = vector(2)
let st = 0
while st < 2
  * latch preset to st: a flip to 1 - st decides the threshold from this side
  set stv = "$&st"
  alterparam ostart = $stv
  let lo = -0.1
  let hi = 0.1
  let bad = 0
  let k = 0
  while k < 10
    if k = 0
      let v = lo
    else
      if k = 1
        let v = hi
      else
        let v = (lo + hi) / 2
      end
    end
    set vv = "$&v"
    alterparam voff = $vv
    reset
    tran 2p $&tstop
    meas tran vo find v(outb) at=$&tread
    meas tran vs find v(sae) at=$&tread
    set vos = "$&vo"
    set vss = "$&vs"
    destroy all
    let one = 0
    if $vos < 0.5 * $vss
      let one = 1
    end
    if k = 0
      if one = 1
        let bad = 1
      end
    end
    if k = 1
      if one = 0
        let bad = 1
      end
    end
    if k > 1
      if one = 1
        let hi = v
      else
        let lo = v
      end
    end
    let k = k + 1
  end
  if bad = 1
    echo "sa_offset: the amplifier does not decide both ways within +-100 mV"
    let ok = 0
  end
  let thr[st] = (lo + hi) / 2
  let st = st + 1
end
if ok = 1
  let offset_mv = 500 * (thr[0] + thr[1])
  let hyst_mv = 1000 * (thr[0] - thr[1])
  print offset_mv hyst_mv
end
.endc
.end

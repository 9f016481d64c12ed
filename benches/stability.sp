* stability: loop gain by double injection at the opamp outputs, amplify and reset

.include $ROOT/benches/linear.spice

.control
.include $ROOT/benches/batteries.control

set wr_singlescale
set wr_vecnames

foreach high 1 0
  if $high = 1
    set phase = amplify
    .include $ROOT/benches/op_amplify.control
  else
    set phase = reset
    .include $ROOT/benches/op_reset.control
  end

  * Differential (n side in antiphase), then common mode
  foreach nphase 180 0
    set mode = cm
    if $nphase = 180
      set mode = dm
    end
    alter @vproben[acphase] = $nphase
    alter @iproben[acphase] = $nphase

    * Voltage injection
    alter @vprobep[acmag] = 0.5
    alter @vproben[acmag] = 0.5
    alter @iprobep[acmag] = 0
    alter @iproben[acmag] = 0
    ac dec 20 10 1g
    if $nphase = 180
      let va = v(oap) - v(oan)
      let vb = v(outp) - v(outn)
    else
      let va = (v(oap) + v(oan))/2
      let vb = (v(outp) + v(outn))/2
    end
    set voltage_plot = $curplot

    * Current injection, 1 A in all
    alter @vprobep[acmag] = 0
    alter @vproben[acmag] = 0
    alter @iprobep[acmag] = 0.5
    alter @iproben[acmag] = 0.5
    ac dec 20 10 1g
    if $nphase = 180
      let ia = i(vproben) - i(vprobep)
    else
      let ia = -(i(vprobep) + i(vproben))
    end

    let va_re = real({$voltage_plot}.va)
    let va_im = imag({$voltage_plot}.va)
    let vb_re = real({$voltage_plot}.vb)
    let vb_im = imag({$voltage_plot}.vb)
    let ia_re = real(ia)
    let ia_im = imag(ia)
    wrdata loop_{$phase}_{$mode}.dat va_re va_im vb_re vb_im ia_re ia_im
  end
end

* Input pair headroom in reset, the smaller side
op
let vsd_p = v(tail) - v(xcore.xopamp.firstp)
let vsd_n = v(tail) - v(xcore.xopamp.firstn)
let pair_vsd_mv = 1000*(vsd_p + vsd_n - abs(vsd_p - vsd_n))/2
print pair_vsd_mv
.endc

.end

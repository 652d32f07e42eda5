v${tag}_${pin} ${tag}_${pin} 0 pwl(0 {${tag}_${pin}_from} {tdelay} {${tag}_${pin}_from} {tdelay+slew_${tag}/0.6} {${tag}_${pin}_to})

* $fet: $model, W $w um, L $l um
x$fet drain_$kind gate_$kind source_$fet bulk_$fet $model w=$w l=$l
vsource_$fet source_$fet 0 dc 0
vbulk_$fet bulk_$fet 0 dc 0

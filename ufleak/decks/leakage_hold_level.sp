alter vhold dc = $level

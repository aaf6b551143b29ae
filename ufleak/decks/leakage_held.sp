alter rhold = 1
alter vhold dc = $level

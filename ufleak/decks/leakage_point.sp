option temp=$temp
alter vvpwr dc=$vdd
alter vvpb dc=$vdd
$states

.temp 0
.temp 85

offset: test mode from enable
.end

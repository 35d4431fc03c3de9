Knee pin case

* A deck whose pin is not a whole number
.param knee = 6.7
.end

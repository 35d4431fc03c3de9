Knee pin case

* A deck that holds its pin once, negative
.param knee = -3
.end

Knee pin case

* A deck that holds its pin twice
.param knee = 7
.param knee = 5
.end

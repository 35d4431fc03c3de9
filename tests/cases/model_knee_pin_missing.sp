Knee pin case

* A deck that holds no knee pin
.param other = 3
.end

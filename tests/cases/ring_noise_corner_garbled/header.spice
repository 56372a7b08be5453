* tt
.temp twenty-five

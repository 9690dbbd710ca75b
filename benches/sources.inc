* bosvc bench sources for the whole filter (a deck sets .param code first)
.include benches/host.inc
.include benches/ip.inc
.include benches/codepins.inc

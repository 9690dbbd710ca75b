* bosvc bench sources, shared by every deck of the whole filter: the host around the IP and the
* static code pins (a deck sets .param code before this include, and drives node vdd and the input
* current into node isrc itself).
.include benches/host.inc
.include benches/codepins.inc

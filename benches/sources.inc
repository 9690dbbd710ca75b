.include benches/host.inc
.include benches/ip.inc
.include benches/codepins.inc

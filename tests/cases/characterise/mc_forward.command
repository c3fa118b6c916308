signoff sim build/study/doubletail/comparator.toml offset --schematic --corner tt --samples 5 -j 1 --out tests/cases/characterise/mc_forward at commit abc1234

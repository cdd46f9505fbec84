* tail excursion with no tail vector
vtail tail 0 pwl(0 0.4 10n 0.4 10.2n 0.37 10.6n 0.4 11n 0.45 11.4n 0.4 20n 0.4)
.tran 10p 20n
.control
run
set tail_from = 2e-9
set tail_edge = 9.5e-9
set tail_to = 18e-9
.endc
.include ../../benches/measure_tail.inc
.control
if $tail_failed > 0
  echo tail_excursion_mv = failed
else
  print tail_excursion_mv
end
quit
.endc
.end

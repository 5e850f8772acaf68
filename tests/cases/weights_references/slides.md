

SAR ADC Algorithm with Redundancy Based on Fibonacci Sequence

Fibonacci Sequence

Example of numbers(Fibonacci number)

0, 1, 1, 2, 3, 5, 8, 13, 21

Fibonacci sequence SAR ADC

1. Correctable difference $q(k)$ is always Fibonacci number F_{M-k-1} .

Step	1st	2nd	3rd	4th	5th	6th	7th
Weight $p(k)$	16	8	5	3	2	1	1

Lucas sequence

Example of numbers(Lucas number)

2, 1, 3, 4, 7, 11, 18

Lucas sequence SAR ADC

1. Correctable difference $q(k)$ is always Lucas number L_{M-k-2}.

Step	1st	2nd	3rd	4th	5th	6th	7th
Weight p(k)	16	11	7	4	3	2	1

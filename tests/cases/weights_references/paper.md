# SAR ADC Algorithm with Redundancy and Digital Error Correction

A short text in the layout of the converted paper.

 Table 1
 5-bit 6-step SAR ADC conversion speed comparison and design parameter values.

Algorithm	Binary	Prior	Generalized

	Prior	non-binary	Gener	alized non-binary
step k	p(k)	q(k)	p(k)	q(k)
1	16	5	16	2
2	7	2	7	1
3	5	1	4	1
4	3	0	2	1
5	2	0	1	0
6	1	0	1	0

Text between the tables.

Table 2	5-bit 5-step SAR ADC conversion speed comparison and

step k	p(k)	q(k)	p(k)	q(k)
1	16	0	16	0
2	8	0	8	0
3	4	0	4	0
4	2	0	2	0
5	1	0	7	0

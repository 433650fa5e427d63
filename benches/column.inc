* ==========================================================================
* column.inc   the column with its references, electrodes and bus loads
* ==========================================================================

* A chip takes these currents from its bias DAC, so the benches use ideal
* sources. Their values follow the sizes file.
.include ../build/spice/references.inc

* VSS and DVSS return to the bench ground at the bus end
xdut ab0 ab1 ab2 ab3 ab4 ab5 ab6 pfo col_rst freeze mask gring vth
+ vbn vbp vbpu vcas vrep vfb vbr vrst
+ in0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15
+ in16 in17 in18 in19 in20 in21 in22 in23 in24 in25 in26 in27 in28 in29 in30 in31
+ in32 in33 in34 in35 in36 in37 in38 in39 in40 in41 in42 in43 in44 in45 in46 in47
+ in48 in49 in50 in51 in52 in53 in54 in55 in56 in57 in58 in59 in60 in61 in62 in63
+ avdd dvdd 0 0 column

ibn   vbn  0    {iref_bn}
ibp   vbp  0    {iref_bp}
ibpu  vbpu 0    {iref_bpu}
icas  avdd vcas {iref_cas}
irep  avdd vrep {iref_rep}
ifb   avdd vfb  {iref_fb}
ibr   avdd vbr  {iref_br}
irst  avdd vrst {iref_rst}

* A detector returns outside the chip's rails, so every electrode has its
* 100 fF to the bench ground and not to VSS.
cdet0  in0  0 100f
cdet1  in1  0 100f
cdet2  in2  0 100f
cdet3  in3  0 100f
cdet4  in4  0 100f
cdet5  in5  0 100f
cdet6  in6  0 100f
cdet7  in7  0 100f
cdet8  in8  0 100f
cdet9  in9  0 100f
cdet10 in10 0 100f
cdet11 in11 0 100f
cdet12 in12 0 100f
cdet13 in13 0 100f
cdet14 in14 0 100f
cdet15 in15 0 100f
cdet16 in16 0 100f
cdet17 in17 0 100f
cdet18 in18 0 100f
cdet19 in19 0 100f
cdet20 in20 0 100f
cdet21 in21 0 100f
cdet22 in22 0 100f
cdet23 in23 0 100f
cdet24 in24 0 100f
cdet25 in25 0 100f
cdet26 in26 0 100f
cdet27 in27 0 100f
cdet28 in28 0 100f
cdet29 in29 0 100f
cdet30 in30 0 100f
cdet31 in31 0 100f
cdet32 in32 0 100f
cdet33 in33 0 100f
cdet34 in34 0 100f
cdet35 in35 0 100f
cdet36 in36 0 100f
cdet37 in37 0 100f
cdet38 in38 0 100f
cdet39 in39 0 100f
cdet40 in40 0 100f
cdet41 in41 0 100f
cdet42 in42 0 100f
cdet43 in43 0 100f
cdet44 in44 0 100f
cdet45 in45 0 100f
cdet46 in46 0 100f
cdet47 in47 0 100f
cdet48 in48 0 100f
cdet49 in49 0 100f
cdet50 in50 0 100f
cdet51 in51 0 100f
cdet52 in52 0 100f
cdet53 in53 0 100f
cdet54 in54 0 100f
cdet55 in55 0 100f
cdet56 in56 0 100f
cdet57 in57 0 100f
cdet58 in58 0 100f
cdet59 in59 0 100f
cdet60 in60 0 100f
cdet61 in61 0 100f
cdet62 in62 0 100f
cdet63 in63 0 100f

* input of the readout unit at the bus end
cab0 ab0 0 10f
cab1 ab1 0 10f
cab2 ab2 0 10f
cab3 ab3 0 10f
cab4 ab4 0 10f
cab5 ab5 0 10f
cab6 ab6 0 10f

* From zero the operating point of 64 rows does not converge, so ngspice
* starts from a first guess of every node.
.include ../build/spice/column_nodeset.inc

* KLU halves the run time of a circuit of this size
.option klu

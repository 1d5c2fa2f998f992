v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=nmos
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
template="name=M1
model=sg13_lv_nmos
spiceprefix=X
w=1u
l=0.13u
ng=1
m=1
as=0.34p
ad=0.34p
ps=2.68u
pd=2.68u"
}
V {}
S {}
E {}
L 4 -20 0 2.5 0 {}
L 4 2.5 -15 2.5 15 {}
L 4 7.5 -22.5 7.5 22.5 {}
L 4 7.5 -17.5 20 -17.5 {}
L 4 7.5 17.5 20 17.5 {}
L 4 20 -30 20 -17.5 {}
L 4 20 17.5 20 30 {}
L 4 7.5 0 20 0 {}
P 4 4 14 15 20 17.5 14 20 14 15 {fill=true}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@name} 5 -30 0 1 0.2 0.2 {}
T {@model} 30 31.25 2 1 0.2 0.2 {}
T {w=@w} 31.25 -26.25 0 0 0.2 0.2 {layer=13}
T {l=@l} 31.25 -15 0 0 0.2 0.2 {layer=13}
T {ng=@ng} 31.25 -2.5 0 0 0.2 0.2 {layer=13}
T {m=@m} 31.25 6.25 0 0 0.2 0.2 {layer=13}

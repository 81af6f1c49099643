known loop for the injection arithmetic of the loop bench
* gain -1000 with a pole at 1 khz, from fb through 10k into x, back into 20k parallel to 3p at fb
e1 p 0 fb 0 -1000
rp p q 1k
cq q 0 159.1549n
e2 a 0 q 0 1
rout a x 10k
cx x 0 1p
rin fb 0 20k
cin fb 0 3p

* the break of the loop bench
vmid fb x dc 0 ac 0
imid 0 fb dc 0 ac 0

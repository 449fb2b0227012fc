# DCC low-side range short at ff_hot

With both fixed paths stacked two deep, the dcc bench's range case at ff_hot could take only 9.5 % off the duty, against 12 % at ss_cold. That case used a 65 % input, and the loop pinned the trim at its low end with the pin still at 55.2 %. At that end only the fixed NMOS stack pulls the delay node down, and at the fast corner it is strong enough to keep that edge quick. We made the NMOS stack three 40 nm devices deep and left the PMOS stack at two. With a 70 % input the low side then reached 14.2 % at ff_hot, and the duty for 45 % and 55 % inputs moved by no more than 0.01 %.

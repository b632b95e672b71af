# The planted DAC fault left the model bench without a figure

The planted circuit fault labels the vrefp switch of one DAC unit vrefn, which pulls the k = 4 level of both banks 85 mV low at the input. The model then never reaches code 1023, and the code-density function stopped with "the ramp does not reach both end codes". The model bench exited with an error at every corner, which the sign-off run counts as a check that could not run rather than as a row that the fault made fail, so the fault was not caught.

Fix: a converter that never reaches an end code within the ramp's overrange has missing codes, and the code density now reports them so. Codes that the ramp never hits have a DNL of -1, the end codes' neighbours included, and only a ramp that hits fewer than two codes is refused. With the fault, the model bench measures a DNL of 2.03 LSB and an INL of 54.7 LSB at typical (signoff sim of the patched copy, extracted core).
